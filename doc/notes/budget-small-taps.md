# budget: small ISI taps and the histogram bin

budget.py builds the ISI distribution on a voltage grid, shifting the histogram by each tap's
half-height rounded to a bin. The first version used 50 uV bins and skipped every tap that
rounded to no shift. The model's single-bit response at ss_hot has a tail of several tens of
taps under 50 uV, so their sum was left out of the eye, which made the estimate optimistic.
A later version sorted the small taps out by size (under half a bin) but took the shift from
Python's round(), which sends exactly half a bin to 0, a shift the histogram code cannot take.
Both now come from the same np.rint.

Fix: 10 uV bins, and every tap that rounds to no shift adds its variance, (h/2)^2, to the
Gaussian noise instead of being dropped. tests/test_budget.py checks the estimate against
closed-form answers (cursor only, one post-cursor, offset, jitter on a triangular pulse, bathtub
width). At ss_hot the model bench's estimate is -178.96 (CI run on a818e87, model).
