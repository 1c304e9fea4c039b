# qmux: dm and dmb skew in the lane at the slow corners

With the dummy tapsel and pre-driver copies on dmb and dpb in gert_tx, the lane still gave a dm
to dmb skew of 1.51 ps at ss_hot and 1.48 ps at ss_cold, against 1.5 ps. The lane's far.txt
showed why: dm's rising crossing came 1.51 ps after dmb's falling one, and dm's falling crossing
1.41 ps before dmb's rising one. Both outputs rose late against their fall by the same amount,
so it was the rise and fall balance of the output stage under the lane's load (twelve tapsel
inputs, ibal's copy and the wire), which mux41_tb with its ideal phases and lighter load does not
show. The dummy copies had already removed the load difference between dm and dmb.

Fix: qmux's output PMOS (Nty_p, Ncy_p) went from 13 to 15 fins. The following table gives the
lane's figures (schematic, `python3 bench/lane.py lane --corner C FOLDER` on copies of the tree
at commit 56b54b3 with only the fin count changed).

| Output PMOS | Corner  | dm skew (ps) | dm jitter (ps pp) | Eye height (mVppd) | Errors |
|-------------|---------|--------------|-------------------|--------------------|--------|
| 13 fins     | ss_hot  | 1.51         | 4.64              | 112.34             | 0      |
| 13 fins     | ss_cold | 1.48         | 4.11              | 113.83             | 0      |
| 14 fins     | ss_hot  | 0.96         | 4.10              | 111.83             | 0      |
| 15 fins     | ss_hot  | 0.46         | 4.02              | 111.22             | 0      |
| 15 fins     | tt      | 0.32         | 3.03              | 117.65             | 0      |
| 15 fins     | ff_cold | 0.10         | 2.53              | 112.01             | 0      |

ss_cold, ff_hot and the doubled wire loads were not run with 15 fins before the sign-off run.
