* ---------------------------------------------------------------
* channel.sp : package and board channel, far-end termination
* ---------------------------------------------------------------
* Bench model of a board, so no value carries res_scale or cap_scale.
* Each section is 6.25 ps of 50 ohm line (Bragg cut-off 1/(pi*6.25p) = 51 GHz).
* Skin loss is a chain of R||L pairs (R rising as sqrt(f)), dielectric loss
* is shunt R-C relaxations (G rising as f). Poles sit about a decade apart.

* ---------------------------------------------------------------
* Package trace section
* ---------------------------------------------------------------
.subckt pkg_shunt n share=1
Cinf  n   0    {122f*share}    $ 125 fF at 8 GHz with the relaxations
Rd1   n   d1   {162k/share}    $ tan d 0.015, 300 MHz relaxation
Cd1   d1  0    {3.27f*share}
Rd2   n   d2   {20.2k/share}   $ 3 GHz relaxation
Cd2   d2  0    {2.62f*share}
Rd3   n   d3   {1.63k/share}   $ 30 GHz relaxation
Cd3   d3  0    {3.26f*share}
.ends pkg_shunt

.subckt pkg_seg a b
Lext  a   s0   301p            $ 312.5 pH at 8 GHz with skin L
Rdc   s0  s1   0.06            $ 1.44 ohm DC over 24 sections
Rs1   s1  s2   0.138           $ 0.6 ohm skin R per section at 8 GHz
Ls1   s1  s2   147p            $ pole at 150 MHz
Rs2   s2  s3   0.317
Ls2   s2  s3   25.3p           $ pole at 2 GHz
Rs3   s3  b    2.0
Ls3   s3  b    10.6p           $ pole at 30 GHz
Xsh   b   pkg_shunt
.ends pkg_seg

.subckt pkg_x8 a b
X1    a   n1   pkg_seg
X2    n1  n2   pkg_seg
X3    n2  n3   pkg_seg
X4    n3  n4   pkg_seg
X5    n4  n5   pkg_seg
X6    n5  n6   pkg_seg
X7    n6  n7   pkg_seg
X8    n7  b    pkg_seg
.ends pkg_x8

* ---------------------------------------------------------------
* Board microstrip section
* ---------------------------------------------------------------
.subckt brd_shunt n share=1
Cinf  n   0    {121f*share}    $ 125 fF at 8 GHz with the relaxations
Rd1   n   d1   {122k/share}    $ tan d 0.020, 300 MHz relaxation
Cd1   d1  0    {4.36f*share}
Rd2   n   d2   {15.2k/share}   $ 3 GHz relaxation
Cd2   d2  0    {3.49f*share}
Rd3   n   d3   {1.22k/share}   $ 30 GHz relaxation
Cd3   d3  0    {4.34f*share}
.ends brd_shunt

* The skin R at 8 GHz (0.547 ohm a section) was trimmed so that the whole
* ladder loses 14.0 dB at 8 GHz between 50 ohm ports.
.subckt brd_seg a b share=1
Lext  a   s0   302p            $ 312.5 pH at 8 GHz with skin L
Rdc   s0  s1   0.006           $ 1.0 ohm DC over 168 sections
Rs1   s1  s2   0.126           $ 0.547 ohm skin R per section at 8 GHz
Ls1   s1  s2   134p            $ pole at 150 MHz
Rs2   s2  s3   0.289
Ls2   s2  s3   23.0p           $ pole at 2 GHz
Rs3   s3  b    1.83
Ls3   s3  b    9.69p           $ pole at 30 GHz
Xsh   b   brd_shunt share={share}
.ends brd_seg

.subckt brd_x8 a b
X1    a   n1   brd_seg
X2    n1  n2   brd_seg
X3    n2  n3   brd_seg
X4    n3  n4   brd_seg
X5    n4  n5   brd_seg
X6    n5  n6   brd_seg
X7    n6  n7   brd_seg
X8    n7  b    brd_seg
.ends brd_x8

.subckt brd_x40 a b
X1    a   n1   brd_x8
X2    n1  n2   brd_x8
X3    n2  n3   brd_x8
X4    n3  n4   brd_x8
X5    n4  b    brd_x8
.ends brd_x40

* ---------------------------------------------------------------
* One side, 192 sections, 1.2 ns
* ---------------------------------------------------------------
* Half a shunt at each end makes the ladder symmetric, so both ports see
* 50 ohm instead of an extra 62 fF or 156 pH.
.subckt channel in out
Xhalf  in        pkg_shunt share=0.5
Xp1    in   p8   pkg_x8             $ package 0.15 ns, 1.8 dB at 8 GHz
Xp2    p8   p16  pkg_x8
Xp3    p16  p24  pkg_x8
Xb1    p24  b40  brd_x40            $ board 1.05 ns, 12.2 dB at 8 GHz
Xb2    b40  b80  brd_x40
Xb3    b80  b120 brd_x40
Xb4    b120 b160 brd_x40
Xb161  b160 b161 brd_seg
Xb162  b161 b162 brd_seg
Xb163  b162 b163 brd_seg
Xb164  b163 b164 brd_seg
Xb165  b164 b165 brd_seg
Xb166  b165 b166 brd_seg
Xb167  b166 b167 brd_seg
Xb168  b167 out  brd_seg share=0.5
.ends channel

* ---------------------------------------------------------------
* Far-end receiver die
* ---------------------------------------------------------------
* 200 fF is the far die's own pad and ESD, fixed because it is not ours.
.subckt farend p n
Rp    p   cm   50              $ 100 ohm differential
Rn    n   cm   50
Cp    p   0    200f            $ pad and ESD
Cn    n   0    200f
.ends farend
