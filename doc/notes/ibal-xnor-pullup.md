# ibal: XNOR pull-up wired across complementary inputs

After the XOR gates were rebuilt as XNORs of the buffered inputs, ibal drew 0.5 mA in patterns
01 and 10 and 1.0 mA in pattern 11 with every code at 0.

Cause: the AOI22 pull-up paired m with mb and p with pb in parallel. One of each pair is always
low, so the pull-up was always on and fought the pull-down.

Fix: the pull-up pairs follow the product terms, (m or pb) in series with (mb or p), and the same
for xp. Code 0 now draws under 0.4 uA static at every corner.

Shown by the static table of bench/ibal_tb.sp (i_p01_k0_ma, i_p11_k0_ma) at tt.
