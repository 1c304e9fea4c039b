# clkrx complement skew at ss_hot

With input inverters of 4 pmos and 3 nmos fins, phb fell 1.3 ps before ph rose at ss_hot
(0.2 ps at ff_cold), and the duty of every phase dropped to 49.5 %. The 20 ps bench edges make
the output timing follow the input inverter's threshold, so its p/n ratio sets the skew. Adding a
fin to the output pmos instead overshot to +1.2 ps at ss_hot, and 4/4 input fins gave +1.8 to
+2.1 ps. Input inverters of 5 pmos and 4 nmos fins hold the skew between -0.8 and +0.5 ps and the
duty between 49.7 and 50.2 % over all five corners. Shown by bench/clocks_tb.sp at ss_hot and
ff_cold.
