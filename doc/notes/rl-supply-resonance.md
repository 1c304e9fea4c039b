# rl: the supply tank sets the transition states

The review's capacitance budget (DR9) takes return loss at 8 GHz. The rl bench keeps the
package (0.3 nH, 0.5 ohm) and the 10 pF decoupling on vddd, and on a transition bit every
leg of the high side draws its signal current through that tank. At ff_cold the transition
states then reach their least return loss at 3.26 GHz, 9.52 dB, against 11.19 dB at 8 GHz.
The same states with an ideal vddd give 11.56 dB at 8 GHz as their least. The steady state
at code 8 moves only from 8.89 to 8.81 dB, because its high and low legs draw opposite
currents from vddd (schematic, the rl decks at ff_cold with and without the supply network).

The bench therefore keeps the supply network, and the decap cell must be listed for it in
the sign-off configuration. The worst state at every corner is still code 8 on a steady
bit at 8 GHz.
