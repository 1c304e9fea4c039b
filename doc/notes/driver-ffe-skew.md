# FFE pre-drivers ran ahead of the main pre-driver

In the first cut the FFE pre-drivers switched the leg gates 3.5 to 4.4 ps ahead of the main
pre-driver of the same group (driver_tb at tt, ffe_skew_g0_ps to ffe_skew_g3_ps). Giving every
pre-driver the same 6-fin second stage made it worse (-6.6 ps). The main chain is limited by its
fixed 2-fin first stage, while the FFE chains had light stage-1 loads and fast last stages. A
sweep of the FFE chain sizes against the group 0 main leg at tt settled on 2/4 fins for the
larger FFE leg and 1/2 fins for the smaller one, which leaves the FFE gates 1.2 to 3.0 ps early.
The remaining skew is an open item, since it is a fraction of the 2.7 ps release step.
