# Release step too small with 8 and 16 fin loads

With 8-fin and 16-fin switched loads on the first-stage node, driver_tb at tt gave group gaps of
1.4 to 1.8 ps and a spread of 4.7 ps, short of the 2 to 4 ps step. The off loads also add delay,
because the floating channel still leaves the gate overlap on the node. The loads were raised to
14 and 28 fins (switches 6 and 12 fins), which scales the step by about 1.75.
