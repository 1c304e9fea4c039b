# measure: supply current landed in the next bit

The first supply-current run took each bit's window from the 50 % point of its data source edge.
At tt and FFE code 0 the steady bit after a transition (pattern 01) then drew 5.27 mA against
3.72 mA for the transition bit itself (pattern 10), which cannot be, because at code 0 no leg
takes the post data. The mean current around each edge showed why: with the bench's data buffers
the driver's current rises 0.6 UI after the source edge and returns 1.7 UI after it, so most of
an edge's charge fell into the next window.

Each window now starts half a UI after its source edge, for the driver and for ibal alike, so
both keep their timing relative to each other. Code 0 then gives 3.49 mA for pattern 00 and
4.82 mA for pattern 10 at tt. Because the current of one edge still spans more than a bit, the
pattern of a bit keeps the transition one bit before, as ibal does.

Shown by build/run/model/proto (tt, driver and ibal supply decks of bench/measure.py).
