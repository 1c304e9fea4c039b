* ---------------------------------------------------------------
* ibal.sp : coded vddd current sink keyed on bit pattern
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Code ports
* ---------------------------------------------------------------
* Pattern (tn, tp) with tn = dm xor dp, tp = dp xor dn2.
* Bit _0 is the LSB (one unit), _2 the MSB (four units).
*
*   port         pattern   meaning
*   c00_0..2     00        steady now, steady before
*   c01_0..2     01        steady now, transition before
*   c10_0..2     10        transition now, steady before
*   c11_0..2     11        transition now, transition before
*
* Codes are static and active high, tied to vddd or vss.

.subckt ibal dm dp dn2
+ c00_0 c00_1 c00_2 c01_0 c01_1 c01_2
+ c10_0 c10_1 c10_2 c11_0 c11_1 c11_2
+ vddd vss

* ---------------------------------------------------------------
* Input buffers
* ---------------------------------------------------------------
* The first inverter takes the whole 3 fF allowance and the second
* restores the true sense, so the XNORs can be large.
Nmbn  mb  dm  vss  vss  nmos_rvt l=21n nfin=20   $ 20 fins: 46 fins of gate, 2.6 fF at tt and 3 fF at ff
Nmbp  mb  dm  vddd vddd pmos_rvt l=21n nfin=26   $ 26 fins: matches the 20-fin NMOS
Npbn  pb  dp  vss  vss  nmos_rvt l=21n nfin=20   $ 20 fins: as Nmbn
Npbp  pb  dp  vddd vddd pmos_rvt l=21n nfin=26   $ 26 fins: as Nmbp
Nnbn  nb  dn2 vss  vss  nmos_rvt l=21n nfin=20   $ 20 fins: as Nmbn
Nnbp  nb  dn2 vddd vddd pmos_rvt l=21n nfin=26   $ 26 fins: as Nmbp
Nman  m   mb  vss  vss  nmos_rvt l=21n nfin=16   $ 16 fins: about FO1.5 into one XNOR
Nmap  m   mb  vddd vddd pmos_rvt l=21n nfin=24   $ 24 fins: matches the 16-fin NMOS
Npan  p   pb  vss  vss  nmos_rvt l=21n nfin=16   $ 16 fins: about FO3 into two XNORs
Npap  p   pb  vddd vddd pmos_rvt l=21n nfin=24   $ 24 fins: matches the 16-fin NMOS
Nnan  n   nb  vss  vss  nmos_rvt l=21n nfin=16   $ 16 fins: as Nman
Nnap  n   nb  vddd vddd pmos_rvt l=21n nfin=24   $ 24 fins: as Nmap

* ---------------------------------------------------------------
* Steady now, xn = dm xnor dp
* ---------------------------------------------------------------
* AOI22, xn = not(m.pb + mb.p)
Nxn1  xn  m   an1  vss  nmos_rvt l=21n nfin=24   $ 24 fins: 2-stack at FO4 into tn2, e00 and e11
Nxn2  an1 pb  vss  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxn3  xn  mb  an2  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxn4  an2 p   vss  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxn5  xn  m   aun  vddd pmos_rvt l=21n nfin=32   $ 32 fins: 2-stack as strong as the NMOS side
Nxn6  xn  pb  aun  vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5
Nxn7  aun mb  vddd vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5
Nxn8  aun p   vddd vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5

* ---------------------------------------------------------------
* Steady before, xp = dp xnor dn2
* ---------------------------------------------------------------
Nxp1  xp  p   ap1  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxp2  ap1 nb  vss  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxp3  xp  pb  ap2  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxp4  ap2 n   vss  vss  nmos_rvt l=21n nfin=24   $ 24 fins: as Nxn1
Nxp5  xp  p   apu  vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5
Nxp6  xp  nb  apu  vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5
Nxp7  apu pb  vddd vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5
Nxp8  apu n   vddd vddd pmos_rvt l=21n nfin=32   $ 32 fins: as Nxn5

* ---------------------------------------------------------------
* Sink gate drivers
* ---------------------------------------------------------------
* Every gate of this rank takes xn and xp alone, so each sink gate
* is the same four stages from the inputs.
Nt2n  tn2 xn  vss  vss  nmos_rvt l=21n nfin=32   $ 32 fins: FO4 into two sink gates
Nt2p  tn2 xn  vddd vddd pmos_rvt l=21n nfin=44   $ 44 fins: matches the 32-fin NMOS
Np2n  tp2 xp  vss  vss  nmos_rvt l=21n nfin=32   $ 32 fins: as Nt2n
Np2p  tp2 xp  vddd vddd pmos_rvt l=21n nfin=44   $ 44 fins: as Nt2p

* NAND2, e00 low on a steady bit after a steady bit
Ne00a e00 xn  s00  vss  nmos_rvt l=21n nfin=32   $ 32 fins: 2-stack pulls the 160-fin gate down at FO4
Ne00b s00 xp  vss  vss  nmos_rvt l=21n nfin=32   $ 32 fins: as Ne00a
Ne00c e00 xn  vddd vddd pmos_rvt l=21n nfin=24   $ 24 fins: turn-off no slower than turn-on
Ne00d e00 xp  vddd vddd pmos_rvt l=21n nfin=24   $ 24 fins: as Ne00c

* NOR2, e11 high on a transition after a transition
Ne11a e11 xn  vss  vss  nmos_rvt l=21n nfin=12   $ 12 fins: turn-off no slower than turn-on
Ne11b e11 xp  vss  vss  nmos_rvt l=21n nfin=12   $ 12 fins: as Ne11a
Ne11c e11 xn  h11  vddd pmos_rvt l=21n nfin=40   $ 40 fins: 2-stack charges the 128-fin gate at FO4
Ne11d h11 xp  vddd vddd pmos_rvt l=21n nfin=40   $ 40 fins: as Ne11c

* ---------------------------------------------------------------
* Pattern sinks
* ---------------------------------------------------------------
* Each pattern has one switch path into three binary resistor
* branches with a static code switch each.

* 00: PMOS switch, e00 low
Ns00  t00 e00   vddd vddd pmos_rvt l=21n nfin=160  $ 160 fins: about 55 ohm, 0.15 V at 3 mA
R00a  t00 m00a  {1200*res_scale}
R00b  t00 m00b  {600*res_scale}
R00c  t00 m00c  {300*res_scale}
Nc00a m00a c00_0 vss vss nmos_rvt l=21n nfin=48   $ 48 fins: about 10 % of the unit branch
Nc00b m00b c00_1 vss vss nmos_rvt l=21n nfin=96   $ 96 fins: twice the unit
Nc00c m00c c00_2 vss vss nmos_rvt l=21n nfin=192  $ 192 fins: four times the unit

* 01: tp2 high and tn2 low
Ns01t t01 tn2   vddd vddd pmos_rvt l=21n nfin=160  $ 160 fins: as Ns00
R01a  t01 m01a  {1200*res_scale}
R01b  t01 m01b  {600*res_scale}
R01c  t01 m01c  {300*res_scale}
Nc01a m01a c01_0 b01 vss nmos_rvt l=21n nfin=48   $ 48 fins: as Nc00a
Nc01b m01b c01_1 b01 vss nmos_rvt l=21n nfin=96   $ 96 fins: as Nc00b
Nc01c m01c c01_2 b01 vss nmos_rvt l=21n nfin=192  $ 192 fins: as Nc00c
Ns01b b01 tp2   vss  vss  nmos_rvt l=21n nfin=128  $ 128 fins: about 50 ohm, keeps the code switches driven

* 10: tn2 high and tp2 low
Ns10t t10 tp2   vddd vddd pmos_rvt l=21n nfin=160  $ 160 fins: as Ns00
R10a  t10 m10a  {1200*res_scale}
R10b  t10 m10b  {600*res_scale}
R10c  t10 m10c  {300*res_scale}
Nc10a m10a c10_0 b10 vss nmos_rvt l=21n nfin=48   $ 48 fins: as Nc00a
Nc10b m10b c10_1 b10 vss nmos_rvt l=21n nfin=96   $ 96 fins: as Nc00b
Nc10c m10c c10_2 b10 vss nmos_rvt l=21n nfin=192  $ 192 fins: as Nc00c
Ns10b b10 tn2   vss  vss  nmos_rvt l=21n nfin=128  $ 128 fins: as Ns01b

* 11: NMOS switch, e11 high
R11a  vddd m11a {1200*res_scale}
R11b  vddd m11b {600*res_scale}
R11c  vddd m11c {300*res_scale}
Nc11a m11a c11_0 b11 vss nmos_rvt l=21n nfin=48   $ 48 fins: as Nc00a
Nc11b m11b c11_1 b11 vss nmos_rvt l=21n nfin=96   $ 96 fins: as Nc00b
Nc11c m11c c11_2 b11 vss nmos_rvt l=21n nfin=192  $ 192 fins: as Nc00c
Ns11  b11 e11   vss  vss  nmos_rvt l=21n nfin=128  $ 128 fins: as Ns01b

* ---------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------
Cw1   mb    vss {0.15f*wire_scale}
Cw2   pb    vss {0.15f*wire_scale}
Cw3   nb    vss {0.15f*wire_scale}
Cw4   m     vss {0.15f*wire_scale}
Cw5   p     vss {0.15f*wire_scale}
Cw6   n     vss {0.15f*wire_scale}
Cw7   xn    vss {0.15f*wire_scale}
Cw8   an1   vss {0.15f*wire_scale}
Cw9   an2   vss {0.15f*wire_scale}
Cw10  aun   vss {0.15f*wire_scale}
Cw11  xp    vss {0.15f*wire_scale}
Cw12  ap1   vss {0.15f*wire_scale}
Cw13  ap2   vss {0.15f*wire_scale}
Cw14  apu   vss {0.15f*wire_scale}
Cw15  tn2   vss {0.15f*wire_scale}
Cw16  tp2   vss {0.15f*wire_scale}
Cw17  e00   vss {0.15f*wire_scale}
Cw18  s00   vss {0.15f*wire_scale}
Cw19  e11   vss {0.15f*wire_scale}
Cw20  h11   vss {0.15f*wire_scale}
Cw21  t00   vss {0.15f*wire_scale}
Cw22  m00a  vss {0.15f*wire_scale}
Cw23  m00b  vss {0.15f*wire_scale}
Cw24  m00c  vss {0.15f*wire_scale}
Cw25  t01   vss {0.15f*wire_scale}
Cw26  m01a  vss {0.15f*wire_scale}
Cw27  m01b  vss {0.15f*wire_scale}
Cw28  m01c  vss {0.15f*wire_scale}
Cw29  b01   vss {0.15f*wire_scale}
Cw30  t10   vss {0.15f*wire_scale}
Cw31  m10a  vss {0.15f*wire_scale}
Cw32  m10b  vss {0.15f*wire_scale}
Cw33  m10c  vss {0.15f*wire_scale}
Cw34  b10   vss {0.15f*wire_scale}
Cw35  m11a  vss {0.15f*wire_scale}
Cw36  m11b  vss {0.15f*wire_scale}
Cw37  m11c  vss {0.15f*wire_scale}
Cw38  b11   vss {0.15f*wire_scale}

.ends ibal
