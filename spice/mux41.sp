* ---------------------------------------------------------------
* mux41.sp : retiming ranks and three quarter-rate muxes
* ---------------------------------------------------------------
.subckt mux41 d0 d1 d2 d3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3
+ dm dmb dp dpb dn2 dn2b vdd vss

* ===============================================================
* rank 1, common capture on ph3
* ===============================================================
* The inputs change 25 to 70 ps after ph0 rises at tt and about 105 ps
* after it at ss_hot with wire loads doubled, so ph3 (187.5 ps) sits
* inside their 250 ps window.
Xr1 d1 ph3 r1 vdd vss dff_ret
Xr2 d2 ph3 r2 vdd vss dff_ret
Xr3 d3 ph3 r3 vdd vss dff_ret

* ===============================================================
* rank 2, stream i on ph_i
* ===============================================================
* s3 shares the ph3 edge with rank 1 and relies on clock-to-q for hold,
* as in a shift register. It takes the word that rank 1 caught one cycle
* earlier, which keeps the four streams of a word together.
*
* s0 samples d0 itself on the ph0 edge that ends the word, with no rank 1
* flop ahead of it. Behind a flop on ph3 it had one UI less clock-to-q,
* short of the 70 to 80 ps clock to clock that dff_ret needs at ss_hot
* with wire loads doubled, and it dropped words there. The word and the
* latency are unchanged, and its hold is the input's own delay after ph0.
Xs0 d0 ph0 s0 vdd vss dff_ret
Xs1 r1 ph1 s1 vdd vss dff_ret
Xs2 r2 ph2 s2 vdd vss dff_ret
Xs3 r3 ph3 s3 vdd vss dff_ret

* ===============================================================
* window pulses, shared by the three muxes
* ===============================================================
Xwin ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 vdd vss qwin

* ===============================================================
* quarter-rate muxes
* ===============================================================
* Window k (ph_k high, ph_k+1 low) carries stream k-1 on dm, k-2 on dp and
* k-3 on dn2. Stream i changes just after ph_i rises, which is where its
* dn2 window closes and one UI before its dm window opens.
Xqm s3 s0 s1 s2 w0 w1 w2 w3 wb0 wb1 wb2 wb3 dm  dmb  vdd vss qmux
Xqp s2 s3 s0 s1 w0 w1 w2 w3 wb0 wb1 wb2 wb3 dp  dpb  vdd vss qmux
Xqn s1 s2 s3 s0 w0 w1 w2 w3 wb0 wb1 wb2 wb3 dn2 dn2b vdd vss qmux

.ends mux41
