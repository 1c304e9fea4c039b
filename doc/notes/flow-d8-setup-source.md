# flow: ser84 setup at ss_hot was not on record

The d8 output constraint needs ser84's capture setup at ss_hot. The note on the ser84 bench
records only the bench's printing faults, and the crossed-corner runs give the setup at the six
crossings but not at ss_hot. The ser84 bench was therefore run once at ss_hot
(`bench/run_deck.sh bench/ser84_tb.sp ss_hot`, schematic, 7 min 10 s of CPU). The following
table gives its figures.

| Figure               | ss_hot |
|----------------------|--------|
| Bit errors of 88     | 0      |
| Capture setup (ps)   | 33.125 |
| Launch margin (ps)   | 116.875 |
| Clock to q (ps)      | 32.5 to 39.0 |

The setup comes from the bench's bisection on the launch time. 33.125 ps is taken from the
latest launch that passed, so the true setup lies at or below it. flow/gert_logic.sdc takes 33.125 ps as the output
delay of d8 against the falling edge of clk2.
