* ----------------------------------------------------------------------------
* idac.spice   11-bit binary DAC with an 8-unit fine segment
* ----------------------------------------------------------------------------
.subckt idac vdd vss nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iout

* Each 40 nm device of the first cut is a stack of two 20 nm gates, and each
* group of binary units keeps the first cut's number of gates and so its mismatch.

* ---- reference, 24 uA from nring at tt -----------------------------------------
Nsource1a    xsrc1     nring   vss       vss  nmos_lvt  L=20n nfin=1           $ 12 uA at tt, as the ring's base units
Nsource1b    pref      nring   xsrc1     vss  nmos_lvt  L=20n nfin=1
Nsource2a    xsrc2     nring   vss       vss  nmos_lvt  L=20n nfin=1
Nsource2b    pref      nring   xsrc2     vss  nmos_lvt  L=20n nfin=1
* The PMOS mirrors run at 6 uA a fin, four times the first cut's density, which
* lowers their gm/Id and so the share of their offsets in the DAC's gain.
Npref1a      xpref1    pref    vdd       vdd  pmos_lvt  L=20n nfin=1           $ one of 4, 6 uA at tt
Npref1b      pref      pref    xpref1    vdd  pmos_lvt  L=20n nfin=1
Npref2a      xpref2    pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npref2b      pref      pref    xpref2    vdd  pmos_lvt  L=20n nfin=1
Npref3a      xpref3    pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npref3b      pref      pref    xpref3    vdd  pmos_lvt  L=20n nfin=1
Npref4a      xpref4    pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npref4b      pref      pref    xpref4    vdd  pmos_lvt  L=20n nfin=1

* ---- segment references ------------------------------------------------------
* Each segment diode gets 24 uA at tt. Its fins are 8 % fewer than the first
* cut's, so that full scale stays near 2.5 ring units. The upper units come out
* near 125 LSB and the middle units near 7.8 LSB instead of 128 and 8, so
* mismatch at a carry gives overlap rather than a gap.
Nphi1a       xhi1      pref    vdd       vdd  pmos_lvt  L=20n nfin=1           $ one of 4, 24 uA in all at tt
Nphi1b       nhi       pref    xhi1      vdd  pmos_lvt  L=20n nfin=1
Nphi2a       xhi2      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nphi2b       nhi       pref    xhi2      vdd  pmos_lvt  L=20n nfin=1
Nphi3a       xhi3      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nphi3b       nhi       pref    xhi3      vdd  pmos_lvt  L=20n nfin=1
Nphi4a       xhi4      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nphi4b       nhi       pref    xhi4      vdd  pmos_lvt  L=20n nfin=1
Npmid1a      xmid1     pref    vdd       vdd  pmos_lvt  L=20n nfin=1           $ one of 4, 24 uA in all at tt
Npmid1b      nmid      pref    xmid1     vdd  pmos_lvt  L=20n nfin=1
Npmid2a      xmid2     pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npmid2b      nmid      pref    xmid2     vdd  pmos_lvt  L=20n nfin=1
Npmid3a      xmid3     pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npmid3b      nmid      pref    xmid3     vdd  pmos_lvt  L=20n nfin=1
Npmid4a      xmid4     pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Npmid4b      nmid      pref    xmid4     vdd  pmos_lvt  L=20n nfin=1
Nplo1a       xlo1      pref    vdd       vdd  pmos_lvt  L=20n nfin=1           $ one of 4, 24 uA in all at tt
Nplo1b       nlo       pref    xlo1      vdd  pmos_lvt  L=20n nfin=1
Nplo2a       xlo2      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nplo2b       nlo       pref    xlo2      vdd  pmos_lvt  L=20n nfin=1
Nplo3a       xlo3      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nplo3b       nlo       pref    xlo3      vdd  pmos_lvt  L=20n nfin=1
Nplo4a       xlo4      pref    vdd       vdd  pmos_lvt  L=20n nfin=1
Nplo4b       nlo       pref    xlo4      vdd  pmos_lvt  L=20n nfin=1
Nnhi1a       xnhi1     nhi     vss       vss  nmos_lvt  L=20n nfin=2           $ one of 6, 1.667 uA a fin
Nnhi1b       nhi       nhi     xnhi1     vss  nmos_lvt  L=20n nfin=2
Nnhi2a       xnhi2     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nnhi2b       nhi       nhi     xnhi2     vss  nmos_lvt  L=20n nfin=2
Nnhi3a       xnhi3     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nnhi3b       nhi       nhi     xnhi3     vss  nmos_lvt  L=20n nfin=2
Nnhi4a       xnhi4     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nnhi4b       nhi       nhi     xnhi4     vss  nmos_lvt  L=20n nfin=2
Nnhi5a       xnhi5     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nnhi5b       nhi       nhi     xnhi5     vss  nmos_lvt  L=20n nfin=2
Nnhi6a       xnhi6     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nnhi6b       nhi       nhi     xnhi6     vss  nmos_lvt  L=20n nfin=2
Nnmid1a      xnmid1    nmid    vss       vss  nmos_lvt  L=20n nfin=96          $ one of 2, 104 nA a fin
Nnmid1b      nmid      nmid    xnmid1    vss  nmos_lvt  L=20n nfin=96
Nnmid2a      xnmid2    nmid    vss       vss  nmos_lvt  L=20n nfin=96
Nnmid2b      nmid      nmid    xnmid2    vss  nmos_lvt  L=20n nfin=96
* The lower gate also drives the fine units, whose current its offset scales, so
* its diode is eight stacks.
Nnlo1a       xnlo1     nlo     vss       vss  nmos_lvt  L=20n nfin=188         $ one of 8, 13.3 nA a fin
Nnlo1b       nlo       nlo     xnlo1     vss  nmos_lvt  L=20n nfin=188
Nnlo2a       xnlo2     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo2b       nlo       nlo     xnlo2     vss  nmos_lvt  L=20n nfin=188
Nnlo3a       xnlo3     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo3b       nlo       nlo     xnlo3     vss  nmos_lvt  L=20n nfin=188
Nnlo4a       xnlo4     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo4b       nlo       nlo     xnlo4     vss  nmos_lvt  L=20n nfin=188
Nnlo5a       xnlo5     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo5b       nlo       nlo     xnlo5     vss  nmos_lvt  L=20n nfin=188
Nnlo6a       xnlo6     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo6b       nlo       nlo     xnlo6     vss  nmos_lvt  L=20n nfin=188
Nnlo7a       xnlo7     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo7b       nlo       nlo     xnlo7     vss  nmos_lvt  L=20n nfin=188
Nnlo8a       xnlo8     nlo     vss       vss  nmos_lvt  L=20n nfin=188
Nnlo8b       nlo       nlo     xnlo8     vss  nmos_lvt  L=20n nfin=188

* ---- binary units ------------------------------------------------------------
* A unit stack of two fins stands for two first-cut units. The upper switches are
* lvt for their drop at the bit current. The others are single rvt gates, which
* leak 0.02 to 0.03 LSB at 125 C. A switch sits in triode, so it needs no length
* for output resistance or flicker noise.
* ---- bit 10 ----------------------------------------------------------------
Nbit10_1a    xb10_1    nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit10_1b    d10       nhi     xb10_1    vss  nmos_lvt  L=20n nfin=2
Nbit10_2a    xb10_2    nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit10_2b    d10       nhi     xb10_2    vss  nmos_lvt  L=20n nfin=2
Nbit10_3a    xb10_3    nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit10_3b    d10       nhi     xb10_3    vss  nmos_lvt  L=20n nfin=2
Nbit10_4a    xb10_4    nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit10_4b    d10       nhi     xb10_4    vss  nmos_lvt  L=20n nfin=2
Nsw10        iout      code10  d10       vss  nmos_lvt  L=20n nfin=4
* ---- bit 9 -----------------------------------------------------------------
Nbit9_1a     xb9_1     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit9_1b     d9        nhi     xb9_1     vss  nmos_lvt  L=20n nfin=2
Nbit9_2a     xb9_2     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit9_2b     d9        nhi     xb9_2     vss  nmos_lvt  L=20n nfin=2
Nsw9         iout      code9   d9        vss  nmos_lvt  L=20n nfin=2
* ---- bit 8 -----------------------------------------------------------------
Nbit8_1a     xb8_1     nhi     vss       vss  nmos_lvt  L=20n nfin=2
Nbit8_1b     d8        nhi     xb8_1     vss  nmos_lvt  L=20n nfin=2
Nsw8         iout      code8   d8        vss  nmos_lvt  L=20n nfin=1
* ---- bit 7 -----------------------------------------------------------------
Nbit7_1a     xb7_1     nhi     vss       vss  nmos_lvt  L=20n nfin=1
Nbit7_1b     d7        nhi     xb7_1     vss  nmos_lvt  L=20n nfin=1
Nsw7         iout      code7   d7        vss  nmos_lvt  L=20n nfin=1
* ---- bit 6 -----------------------------------------------------------------
Nbit6_1a     xb6_1     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit6_1b     d6        nmid    xb6_1     vss  nmos_lvt  L=20n nfin=2
Nbit6_2a     xb6_2     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit6_2b     d6        nmid    xb6_2     vss  nmos_lvt  L=20n nfin=2
Nbit6_3a     xb6_3     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit6_3b     d6        nmid    xb6_3     vss  nmos_lvt  L=20n nfin=2
Nbit6_4a     xb6_4     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit6_4b     d6        nmid    xb6_4     vss  nmos_lvt  L=20n nfin=2
Nsw6         iout      code6   d6        vss  nmos_rvt  L=20n nfin=1
* ---- bit 5 -----------------------------------------------------------------
Nbit5_1a     xb5_1     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit5_1b     d5        nmid    xb5_1     vss  nmos_lvt  L=20n nfin=2
Nbit5_2a     xb5_2     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit5_2b     d5        nmid    xb5_2     vss  nmos_lvt  L=20n nfin=2
Nsw5         iout      code5   d5        vss  nmos_rvt  L=20n nfin=1
* ---- bit 4 -----------------------------------------------------------------
Nbit4_1a     xb4_1     nmid    vss       vss  nmos_lvt  L=20n nfin=2
Nbit4_1b     d4        nmid    xb4_1     vss  nmos_lvt  L=20n nfin=2
Nsw4         iout      code4   d4        vss  nmos_rvt  L=20n nfin=1
* ---- bit 3 -----------------------------------------------------------------
Nbit3_1a     xb3_1     nmid    vss       vss  nmos_lvt  L=20n nfin=1
Nbit3_1b     d3        nmid    xb3_1     vss  nmos_lvt  L=20n nfin=1
Nsw3         iout      code3   d3        vss  nmos_rvt  L=20n nfin=1
* ---- bit 2 -----------------------------------------------------------------
Nbit2_1a     xb2_1     nlo     vss       vss  nmos_lvt  L=20n nfin=2
Nbit2_1b     d2        nlo     xb2_1     vss  nmos_lvt  L=20n nfin=2
Nbit2_2a     xb2_2     nlo     vss       vss  nmos_lvt  L=20n nfin=2
Nbit2_2b     d2        nlo     xb2_2     vss  nmos_lvt  L=20n nfin=2
Nsw2         iout      code2   d2        vss  nmos_rvt  L=20n nfin=1
* ---- bit 1 -----------------------------------------------------------------
Nbit1_1a     xb1_1     nlo     vss       vss  nmos_lvt  L=20n nfin=2
Nbit1_1b     d1        nlo     xb1_1     vss  nmos_lvt  L=20n nfin=2
Nsw1         iout      code1   d1        vss  nmos_rvt  L=20n nfin=1
* ---- bit 0 -----------------------------------------------------------------
Nbit0_1a     xb0_1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nbit0_1b     d0        nlo     xb0_1     vss  nmos_lvt  L=20n nfin=1
Nsw0         iout      code0   d0        vss  nmos_rvt  L=20n nfin=1

* ---- fine segment ------------------------------------------------------------
* Eight equal units of one bit-0 weight, unit k on while fine[k] is high. A unit
* is two branches of four gates on nlo, so its current is that of bit 0 and its
* offset the mean of eight gates.
Nfine7aa     xf7a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine7ab     xf7a2     nlo     xf7a1     vss  nmos_lvt  L=20n nfin=1
Nfine7ac     xf7a3     nlo     xf7a2     vss  nmos_lvt  L=20n nfin=1
Nfine7ad     df7       nlo     xf7a3     vss  nmos_lvt  L=20n nfin=1
Nfine7ba     xf7b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine7bb     xf7b2     nlo     xf7b1     vss  nmos_lvt  L=20n nfin=1
Nfine7bc     xf7b3     nlo     xf7b2     vss  nmos_lvt  L=20n nfin=1
Nfine7bd     df7       nlo     xf7b3     vss  nmos_lvt  L=20n nfin=1
Nswf7        iout      fine7   df7       vss  nmos_rvt  L=20n nfin=1
Nfine6aa     xf6a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine6ab     xf6a2     nlo     xf6a1     vss  nmos_lvt  L=20n nfin=1
Nfine6ac     xf6a3     nlo     xf6a2     vss  nmos_lvt  L=20n nfin=1
Nfine6ad     df6       nlo     xf6a3     vss  nmos_lvt  L=20n nfin=1
Nfine6ba     xf6b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine6bb     xf6b2     nlo     xf6b1     vss  nmos_lvt  L=20n nfin=1
Nfine6bc     xf6b3     nlo     xf6b2     vss  nmos_lvt  L=20n nfin=1
Nfine6bd     df6       nlo     xf6b3     vss  nmos_lvt  L=20n nfin=1
Nswf6        iout      fine6   df6       vss  nmos_rvt  L=20n nfin=1
Nfine5aa     xf5a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine5ab     xf5a2     nlo     xf5a1     vss  nmos_lvt  L=20n nfin=1
Nfine5ac     xf5a3     nlo     xf5a2     vss  nmos_lvt  L=20n nfin=1
Nfine5ad     df5       nlo     xf5a3     vss  nmos_lvt  L=20n nfin=1
Nfine5ba     xf5b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine5bb     xf5b2     nlo     xf5b1     vss  nmos_lvt  L=20n nfin=1
Nfine5bc     xf5b3     nlo     xf5b2     vss  nmos_lvt  L=20n nfin=1
Nfine5bd     df5       nlo     xf5b3     vss  nmos_lvt  L=20n nfin=1
Nswf5        iout      fine5   df5       vss  nmos_rvt  L=20n nfin=1
Nfine4aa     xf4a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine4ab     xf4a2     nlo     xf4a1     vss  nmos_lvt  L=20n nfin=1
Nfine4ac     xf4a3     nlo     xf4a2     vss  nmos_lvt  L=20n nfin=1
Nfine4ad     df4       nlo     xf4a3     vss  nmos_lvt  L=20n nfin=1
Nfine4ba     xf4b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine4bb     xf4b2     nlo     xf4b1     vss  nmos_lvt  L=20n nfin=1
Nfine4bc     xf4b3     nlo     xf4b2     vss  nmos_lvt  L=20n nfin=1
Nfine4bd     df4       nlo     xf4b3     vss  nmos_lvt  L=20n nfin=1
Nswf4        iout      fine4   df4       vss  nmos_rvt  L=20n nfin=1
Nfine3aa     xf3a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine3ab     xf3a2     nlo     xf3a1     vss  nmos_lvt  L=20n nfin=1
Nfine3ac     xf3a3     nlo     xf3a2     vss  nmos_lvt  L=20n nfin=1
Nfine3ad     df3       nlo     xf3a3     vss  nmos_lvt  L=20n nfin=1
Nfine3ba     xf3b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine3bb     xf3b2     nlo     xf3b1     vss  nmos_lvt  L=20n nfin=1
Nfine3bc     xf3b3     nlo     xf3b2     vss  nmos_lvt  L=20n nfin=1
Nfine3bd     df3       nlo     xf3b3     vss  nmos_lvt  L=20n nfin=1
Nswf3        iout      fine3   df3       vss  nmos_rvt  L=20n nfin=1
Nfine2aa     xf2a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine2ab     xf2a2     nlo     xf2a1     vss  nmos_lvt  L=20n nfin=1
Nfine2ac     xf2a3     nlo     xf2a2     vss  nmos_lvt  L=20n nfin=1
Nfine2ad     df2       nlo     xf2a3     vss  nmos_lvt  L=20n nfin=1
Nfine2ba     xf2b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine2bb     xf2b2     nlo     xf2b1     vss  nmos_lvt  L=20n nfin=1
Nfine2bc     xf2b3     nlo     xf2b2     vss  nmos_lvt  L=20n nfin=1
Nfine2bd     df2       nlo     xf2b3     vss  nmos_lvt  L=20n nfin=1
Nswf2        iout      fine2   df2       vss  nmos_rvt  L=20n nfin=1
Nfine1aa     xf1a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine1ab     xf1a2     nlo     xf1a1     vss  nmos_lvt  L=20n nfin=1
Nfine1ac     xf1a3     nlo     xf1a2     vss  nmos_lvt  L=20n nfin=1
Nfine1ad     df1       nlo     xf1a3     vss  nmos_lvt  L=20n nfin=1
Nfine1ba     xf1b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine1bb     xf1b2     nlo     xf1b1     vss  nmos_lvt  L=20n nfin=1
Nfine1bc     xf1b3     nlo     xf1b2     vss  nmos_lvt  L=20n nfin=1
Nfine1bd     df1       nlo     xf1b3     vss  nmos_lvt  L=20n nfin=1
Nswf1        iout      fine1   df1       vss  nmos_rvt  L=20n nfin=1
Nfine0aa     xf0a1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine0ab     xf0a2     nlo     xf0a1     vss  nmos_lvt  L=20n nfin=1
Nfine0ac     xf0a3     nlo     xf0a2     vss  nmos_lvt  L=20n nfin=1
Nfine0ad     df0       nlo     xf0a3     vss  nmos_lvt  L=20n nfin=1
Nfine0ba     xf0b1     nlo     vss       vss  nmos_lvt  L=20n nfin=1
Nfine0bb     xf0b2     nlo     xf0b1     vss  nmos_lvt  L=20n nfin=1
Nfine0bc     xf0b3     nlo     xf0b2     vss  nmos_lvt  L=20n nfin=1
Nfine0bd     df0       nlo     xf0b3     vss  nmos_lvt  L=20n nfin=1
Nswf0        iout      fine0   df0       vss  nmos_rvt  L=20n nfin=1

* ---- wire loads --------------------------------------------------------------
Cw_pref      pref      vss  {0.15f*wscale}
Cw_nhi       nhi       vss  {0.15f*wscale}
Cw_nmid      nmid      vss  {0.15f*wscale}
Cw_nlo       nlo       vss  {0.15f*wscale}
Cw_d10       d10       vss  {0.15f*wscale}
Cw_d9        d9        vss  {0.15f*wscale}
Cw_d8        d8        vss  {0.15f*wscale}
Cw_d7        d7        vss  {0.15f*wscale}
Cw_d6        d6        vss  {0.15f*wscale}
Cw_d5        d5        vss  {0.15f*wscale}
Cw_d4        d4        vss  {0.15f*wscale}
Cw_d3        d3        vss  {0.15f*wscale}
Cw_d2        d2        vss  {0.15f*wscale}
Cw_d1        d1        vss  {0.15f*wscale}
Cw_d0        d0        vss  {0.15f*wscale}
Cw_df7       df7       vss  {0.15f*wscale}
Cw_df6       df6       vss  {0.15f*wscale}
Cw_df5       df5       vss  {0.15f*wscale}
Cw_df4       df4       vss  {0.15f*wscale}
Cw_df3       df3       vss  {0.15f*wscale}
Cw_df2       df2       vss  {0.15f*wscale}
Cw_df1       df1       vss  {0.15f*wscale}
Cw_df0       df0       vss  {0.15f*wscale}
.ends idac
