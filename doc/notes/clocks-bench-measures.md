# clocks bench measurement errors

Three measurements in bench/clocks_tb.sp failed on the first runs at tt. The phase edges were
each taken as the first rising edge after 3 ns, so ph2 was found before ph1 and two quadrature
figures read 250 ps. They are now taken in firing order, each after the one before. The edge
count flagged a rising edge at the start of its window whenever the signal was already high there
(9 ck2 edges against 16 ph0 edges in the scratch margin deck at ss_cold), so a transition is now
counted only when both of its samples are inside the window. The second rstb assertion first fell
while clk1 was already low, so the clk1 reset delay could not be measured. It now falls at
4.32 ns, when ck2 and clk1 are both high and ph0 is low.
