# div2 q and qb misaligned

With equal 3 fin slave stacks, ck2b crossed 2.3 ps after ck2 rose and 2.3 ps before ck2 fell at
tt. The stacked pmos that lifts s is weaker than the stacked nmos that pulls sb down, so the
output driven through the falling node always led. A 4 fin pmos stack in the slave brings the
skew to 0.3 ps at tt and 1.7 ps at ss_hot. Shown by bench/clocks_tb.sp at tt.
