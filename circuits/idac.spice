* ----------------------------------------------------------------------------
* idac.spice   11-bit binary DAC with an 8-unit fine segment
* ----------------------------------------------------------------------------
.subckt idac vdd vss nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iout

* Every unit and segment diode sits on its own source resistor, about 0.2 V at tt,
* so that a gate's offset moves its current by about 5 % instead of 22 %.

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
Nnhi1a       xnhi1     nhi     shi       vss  nmos_lvt  L=20n nfin=6           $ one of 6, 4 uA at tt
Nnhi1b       nhi       nhi     xnhi1     vss  nmos_lvt  L=20n nfin=6
Nnhi2a       xnhi2     nhi     shi       vss  nmos_lvt  L=20n nfin=6
Nnhi2b       nhi       nhi     xnhi2     vss  nmos_lvt  L=20n nfin=6
Nnhi3a       xnhi3     nhi     shi       vss  nmos_lvt  L=20n nfin=6
Nnhi3b       nhi       nhi     xnhi3     vss  nmos_lvt  L=20n nfin=6
Nnhi4a       xnhi4     nhi     shi       vss  nmos_lvt  L=20n nfin=6
Nnhi4b       nhi       nhi     xnhi4     vss  nmos_lvt  L=20n nfin=6
Nnhi5a       xnhi5     nhi     shi       vss  nmos_lvt  L=20n nfin=6
Nnhi5b       nhi       nhi     xnhi5     vss  nmos_lvt  L=20n nfin=6
Nnhi6a       xnhi6     nhi     shi       vss  nmos_lvt  L=20n nfin=6
Nnhi6b       nhi       nhi     xnhi6     vss  nmos_lvt  L=20n nfin=6
Nnmid1a      xnmid1    nmid    smid      vss  nmos_lvt  L=20n nfin=96          $ one of 2, 104 nA a fin
Nnmid1b      nmid      nmid    xnmid1    vss  nmos_lvt  L=20n nfin=96
Nnmid2a      xnmid2    nmid    smid      vss  nmos_lvt  L=20n nfin=96
Nnmid2b      nmid      nmid    xnmid2    vss  nmos_lvt  L=20n nfin=96
* The lower gate also drives the fine units, whose current its offset scales, so
* its diode is eight stacks.
Nnlo1a       xnlo1     nlo     slo       vss  nmos_lvt  L=20n nfin=188         $ one of 8, 13.3 nA a fin
Nnlo1b       nlo       nlo     xnlo1     vss  nmos_lvt  L=20n nfin=188
Nnlo2a       xnlo2     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo2b       nlo       nlo     xnlo2     vss  nmos_lvt  L=20n nfin=188
Nnlo3a       xnlo3     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo3b       nlo       nlo     xnlo3     vss  nmos_lvt  L=20n nfin=188
Nnlo4a       xnlo4     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo4b       nlo       nlo     xnlo4     vss  nmos_lvt  L=20n nfin=188
Nnlo5a       xnlo5     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo5b       nlo       nlo     xnlo5     vss  nmos_lvt  L=20n nfin=188
Nnlo6a       xnlo6     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo6b       nlo       nlo     xnlo6     vss  nmos_lvt  L=20n nfin=188
Nnlo7a       xnlo7     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo7b       nlo       nlo     xnlo7     vss  nmos_lvt  L=20n nfin=188
Nnlo8a       xnlo8     nlo     slo       vss  nmos_lvt  L=20n nfin=188
Nnlo8b       nlo       nlo     xnlo8     vss  nmos_lvt  L=20n nfin=188

* ---- binary units ------------------------------------------------------------
* The upper bits are 8, 4, 2 and 1 stacks of 2 uA, each stack its own draw, at
* nfin=3 to keep the gate low for the PMOS mirror's headroom. The upper switches
* are lvt for their drop at the bit current. The others are single rvt gates, which
* leak 0.02 to 0.03 LSB at 125 C. A switch sits in triode, so it needs no length
* for output resistance or flicker noise.
* ---- bit 10 ----------------------------------------------------------------
Nbit10_1a    xb10_1    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_1b    d10       nhi     xb10_1    vss  nmos_lvt  L=20n nfin=3
Nbit10_2a    xb10_2    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_2b    d10       nhi     xb10_2    vss  nmos_lvt  L=20n nfin=3
Nbit10_3a    xb10_3    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_3b    d10       nhi     xb10_3    vss  nmos_lvt  L=20n nfin=3
Nbit10_4a    xb10_4    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_4b    d10       nhi     xb10_4    vss  nmos_lvt  L=20n nfin=3
Nbit10_5a    xb10_5    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_5b    d10       nhi     xb10_5    vss  nmos_lvt  L=20n nfin=3
Nbit10_6a    xb10_6    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_6b    d10       nhi     xb10_6    vss  nmos_lvt  L=20n nfin=3
Nbit10_7a    xb10_7    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_7b    d10       nhi     xb10_7    vss  nmos_lvt  L=20n nfin=3
Nbit10_8a    xb10_8    nhi     s10       vss  nmos_lvt  L=20n nfin=3
Nbit10_8b    d10       nhi     xb10_8    vss  nmos_lvt  L=20n nfin=3
Nsw10        iout      code10  d10       vss  nmos_lvt  L=20n nfin=4
* ---- bit 9 -----------------------------------------------------------------
Nbit9_1a     xb9_1     nhi     s9        vss  nmos_lvt  L=20n nfin=3
Nbit9_1b     d9        nhi     xb9_1     vss  nmos_lvt  L=20n nfin=3
Nbit9_2a     xb9_2     nhi     s9        vss  nmos_lvt  L=20n nfin=3
Nbit9_2b     d9        nhi     xb9_2     vss  nmos_lvt  L=20n nfin=3
Nbit9_3a     xb9_3     nhi     s9        vss  nmos_lvt  L=20n nfin=3
Nbit9_3b     d9        nhi     xb9_3     vss  nmos_lvt  L=20n nfin=3
Nbit9_4a     xb9_4     nhi     s9        vss  nmos_lvt  L=20n nfin=3
Nbit9_4b     d9        nhi     xb9_4     vss  nmos_lvt  L=20n nfin=3
Nsw9         iout      code9   d9        vss  nmos_lvt  L=20n nfin=2
* ---- bit 8 -----------------------------------------------------------------
Nbit8_1a     xb8_1     nhi     s8        vss  nmos_lvt  L=20n nfin=3
Nbit8_1b     d8        nhi     xb8_1     vss  nmos_lvt  L=20n nfin=3
Nbit8_2a     xb8_2     nhi     s8        vss  nmos_lvt  L=20n nfin=3
Nbit8_2b     d8        nhi     xb8_2     vss  nmos_lvt  L=20n nfin=3
Nsw8         iout      code8   d8        vss  nmos_lvt  L=20n nfin=1
* ---- bit 7 -----------------------------------------------------------------
Nbit7_1a     xb7_1     nhi     s7        vss  nmos_lvt  L=20n nfin=3
Nbit7_1b     d7        nhi     xb7_1     vss  nmos_lvt  L=20n nfin=3
Nsw7         iout      code7   d7        vss  nmos_lvt  L=20n nfin=1
* ---- bit 6 -----------------------------------------------------------------
Nbit6_1a     xb6_1     nmid    s6        vss  nmos_lvt  L=20n nfin=2
Nbit6_1b     d6        nmid    xb6_1     vss  nmos_lvt  L=20n nfin=2
Nbit6_2a     xb6_2     nmid    s6        vss  nmos_lvt  L=20n nfin=2
Nbit6_2b     d6        nmid    xb6_2     vss  nmos_lvt  L=20n nfin=2
Nbit6_3a     xb6_3     nmid    s6        vss  nmos_lvt  L=20n nfin=2
Nbit6_3b     d6        nmid    xb6_3     vss  nmos_lvt  L=20n nfin=2
Nbit6_4a     xb6_4     nmid    s6        vss  nmos_lvt  L=20n nfin=2
Nbit6_4b     d6        nmid    xb6_4     vss  nmos_lvt  L=20n nfin=2
Nsw6         iout      code6   d6        vss  nmos_rvt  L=20n nfin=1
* ---- bit 5 -----------------------------------------------------------------
Nbit5_1a     xb5_1     nmid    s5        vss  nmos_lvt  L=20n nfin=2
Nbit5_1b     d5        nmid    xb5_1     vss  nmos_lvt  L=20n nfin=2
Nbit5_2a     xb5_2     nmid    s5        vss  nmos_lvt  L=20n nfin=2
Nbit5_2b     d5        nmid    xb5_2     vss  nmos_lvt  L=20n nfin=2
Nsw5         iout      code5   d5        vss  nmos_rvt  L=20n nfin=1
* ---- bit 4 -----------------------------------------------------------------
Nbit4_1a     xb4_1     nmid    s4        vss  nmos_lvt  L=20n nfin=2
Nbit4_1b     d4        nmid    xb4_1     vss  nmos_lvt  L=20n nfin=2
Nsw4         iout      code4   d4        vss  nmos_rvt  L=20n nfin=1
* ---- bit 3 -----------------------------------------------------------------
Nbit3_1a     xb3_1     nmid    s3        vss  nmos_lvt  L=20n nfin=1
Nbit3_1b     d3        nmid    xb3_1     vss  nmos_lvt  L=20n nfin=1
Nsw3         iout      code3   d3        vss  nmos_rvt  L=20n nfin=1
* ---- bit 2 -----------------------------------------------------------------
Nbit2_1a     xb2_1     nlo     s2        vss  nmos_lvt  L=20n nfin=2
Nbit2_1b     d2        nlo     xb2_1     vss  nmos_lvt  L=20n nfin=2
Nbit2_2a     xb2_2     nlo     s2        vss  nmos_lvt  L=20n nfin=2
Nbit2_2b     d2        nlo     xb2_2     vss  nmos_lvt  L=20n nfin=2
Nsw2         iout      code2   d2        vss  nmos_rvt  L=20n nfin=1
* ---- bit 1 -----------------------------------------------------------------
Nbit1_1a     xb1_1     nlo     s1        vss  nmos_lvt  L=20n nfin=2
Nbit1_1b     d1        nlo     xb1_1     vss  nmos_lvt  L=20n nfin=2
Nsw1         iout      code1   d1        vss  nmos_rvt  L=20n nfin=1
* ---- bit 0 -----------------------------------------------------------------
Nbit0_1a     xb0_1     nlo     s0        vss  nmos_lvt  L=20n nfin=1
Nbit0_1b     d0        nlo     xb0_1     vss  nmos_lvt  L=20n nfin=1
Nsw0         iout      code0   d0        vss  nmos_rvt  L=20n nfin=1

* ---- fine segment ------------------------------------------------------------
* Eight equal units of one bit-0 weight, unit k on while fine[k] is high.
Nfine7a      xf7      nlo     sf7       vss  nmos_lvt  L=20n nfin=1
Nfine7b      df7      nlo     xf7       vss  nmos_lvt  L=20n nfin=1
Rfine7       sf7      vss     {12meg*rscale}
Nswf7        iout      fine7   df7       vss  nmos_rvt  L=20n nfin=1
Nfine6a      xf6      nlo     sf6       vss  nmos_lvt  L=20n nfin=1
Nfine6b      df6      nlo     xf6       vss  nmos_lvt  L=20n nfin=1
Rfine6       sf6      vss     {12meg*rscale}
Nswf6        iout      fine6   df6       vss  nmos_rvt  L=20n nfin=1
Nfine5a      xf5      nlo     sf5       vss  nmos_lvt  L=20n nfin=1
Nfine5b      df5      nlo     xf5       vss  nmos_lvt  L=20n nfin=1
Rfine5       sf5      vss     {12meg*rscale}
Nswf5        iout      fine5   df5       vss  nmos_rvt  L=20n nfin=1
Nfine4a      xf4      nlo     sf4       vss  nmos_lvt  L=20n nfin=1
Nfine4b      df4      nlo     xf4       vss  nmos_lvt  L=20n nfin=1
Rfine4       sf4      vss     {12meg*rscale}
Nswf4        iout      fine4   df4       vss  nmos_rvt  L=20n nfin=1
Nfine3a      xf3      nlo     sf3       vss  nmos_lvt  L=20n nfin=1
Nfine3b      df3      nlo     xf3       vss  nmos_lvt  L=20n nfin=1
Rfine3       sf3      vss     {12meg*rscale}
Nswf3        iout      fine3   df3       vss  nmos_rvt  L=20n nfin=1
Nfine2a      xf2      nlo     sf2       vss  nmos_lvt  L=20n nfin=1
Nfine2b      df2      nlo     xf2       vss  nmos_lvt  L=20n nfin=1
Rfine2       sf2      vss     {12meg*rscale}
Nswf2        iout      fine2   df2       vss  nmos_rvt  L=20n nfin=1
Nfine1a      xf1      nlo     sf1       vss  nmos_lvt  L=20n nfin=1
Nfine1b      df1      nlo     xf1       vss  nmos_lvt  L=20n nfin=1
Rfine1       sf1      vss     {12meg*rscale}
Nswf1        iout      fine1   df1       vss  nmos_rvt  L=20n nfin=1
Nfine0a      xf0      nlo     sf0       vss  nmos_lvt  L=20n nfin=1
Nfine0b      df0      nlo     xf0       vss  nmos_lvt  L=20n nfin=1
Rfine0       sf0      vss     {12meg*rscale}
Nswf0        iout      fine0   df0       vss  nmos_rvt  L=20n nfin=1

* ---- degeneration ----------------------------------------------------------
Rshi       shi     vss  {8.33333k*rscale}
Rsmid       smid     vss  {8.33333k*rscale}
Rslo       slo     vss  {7.97872k*rscale}
Rs10         s10        vss  {12.5k*rscale}
Rs9         s9        vss  {25k*rscale}
Rs8         s8        vss  {50k*rscale}
Rs7         s7        vss  {100k*rscale}
Rs6         s6        vss  {200k*rscale}
Rs5         s5        vss  {400k*rscale}
Rs4         s4        vss  {800k*rscale}
Rs3         s3        vss  {1.6meg*rscale}
Rs2         s2        vss  {3meg*rscale}
Rs1         s1        vss  {6meg*rscale}
Rs0         s0        vss  {12meg*rscale}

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
