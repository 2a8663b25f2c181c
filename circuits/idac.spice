* ----------------------------------------------------------------------------
* idac.spice   11-bit binary DAC with an 8-unit fine segment
* ----------------------------------------------------------------------------
.subckt idac vdd vss nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iout

* ---- reference, 20 uA from nring ----------------------------------------------
Nsource1     pref    nring   vss   vss  nmos_lvt  L=40n nfin=1   $ 10 uA a fin from nring
Nsource2     pref    nring   vss   vss  nmos_lvt  L=40n nfin=1   $ 10 uA a fin from nring
Npref1       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref2       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref3       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref4       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref5       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref6       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref7       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin
Npref8       pref    pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 1.25 uA a fin

* ---- segment references -------------------------------------------------------
* Each segment gate gets 20 uA. The upper units come out near 126 LSB and the
* middle units near 7.9 LSB instead of 128 and 8, so mismatch at a carry gives
* overlap rather than a gap.
Nphi1        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi2        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi3        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi4        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi5        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi6        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi7        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Nphi8        nhi     pref    vdd   vdd  pmos_lvt  L=40n nfin=2   $ one of 8, 20 uA in all
Npmid1       nmid    pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Npmid2       nmid    pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Npmid3       nmid    pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Npmid4       nmid    pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Nplo1        nlo     pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Nplo2        nlo     pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Nplo3        nlo     pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Nplo4        nlo     pref    vdd   vdd  pmos_lvt  L=40n nfin=4   $ one of 4, 20 uA in all
Nnhi1        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi2        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi3        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi4        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi5        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi6        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi7        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi8        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi9        nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi10       nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi11       nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi12       nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnhi13       nhi     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ one of 13, 1.538 uA a fin
Nnmid1       nmid    nmid    vss   vss  nmos_lvt  L=40n nfin=52  $ one of 4, 96.2 nA a fin
Nnmid2       nmid    nmid    vss   vss  nmos_lvt  L=40n nfin=52  $ one of 4, 96.2 nA a fin
Nnmid3       nmid    nmid    vss   vss  nmos_lvt  L=40n nfin=52  $ one of 4, 96.2 nA a fin
Nnmid4       nmid    nmid    vss   vss  nmos_lvt  L=40n nfin=52  $ one of 4, 96.2 nA a fin
Nnlo1        nlo     nlo     vss   vss  nmos_lvt  L=40n nfin=408 $ one of 4, 12.25 nA a fin
Nnlo2        nlo     nlo     vss   vss  nmos_lvt  L=40n nfin=408 $ one of 4, 12.25 nA a fin
Nnlo3        nlo     nlo     vss   vss  nmos_lvt  L=40n nfin=408 $ one of 4, 12.25 nA a fin
Nnlo4        nlo     nlo     vss   vss  nmos_lvt  L=40n nfin=408 $ one of 4, 12.25 nA a fin

* ---- bit 10 ------------------------------------------------------------------
Nbit10_1     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 8, upper segment
Nbit10_2     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 8, upper segment
Nbit10_3     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 3 of 8, upper segment
Nbit10_4     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 4 of 8, upper segment
Nbit10_5     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 5 of 8, upper segment
Nbit10_6     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 6 of 8, upper segment
Nbit10_7     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 7 of 8, upper segment
Nbit10_8     d10     nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 8 of 8, upper segment
Nsw10        iout    code10  d10   vss  nmos_lvt  L=20n nfin=4   $ about 50 mV drop at the bit current
* ---- bit 9 ------------------------------------------------------------------
Nbit9_1      d9      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 4, upper segment
Nbit9_2      d9      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 4, upper segment
Nbit9_3      d9      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 3 of 4, upper segment
Nbit9_4      d9      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 4 of 4, upper segment
Nsw9         iout    code9   d9    vss  nmos_lvt  L=20n nfin=2   $ about 50 mV drop at the bit current
* ---- bit 8 ------------------------------------------------------------------
Nbit8_1      d8      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 2, upper segment
Nbit8_2      d8      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 2, upper segment
Nsw8         iout    code8   d8    vss  nmos_lvt  L=20n nfin=1   $ about 50 mV drop at the bit current
* ---- bit 7 ------------------------------------------------------------------
Nbit7_1      d7      nhi     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 1, upper segment
Nsw7         iout    code7   d7    vss  nmos_lvt  L=20n nfin=1   $ about 50 mV drop at the bit current
* ---- bit 6 ------------------------------------------------------------------
Nbit6_1      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 8, middle segment
Nbit6_2      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 8, middle segment
Nbit6_3      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 3 of 8, middle segment
Nbit6_4      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 4 of 8, middle segment
Nbit6_5      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 5 of 8, middle segment
Nbit6_6      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 6 of 8, middle segment
Nbit6_7      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 7 of 8, middle segment
Nbit6_8      d6      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 8 of 8, middle segment
Nsw6         iout    code6   d6    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 5 ------------------------------------------------------------------
Nbit5_1      d5      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 4, middle segment
Nbit5_2      d5      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 4, middle segment
Nbit5_3      d5      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 3 of 4, middle segment
Nbit5_4      d5      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 4 of 4, middle segment
Nsw5         iout    code5   d5    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 4 ------------------------------------------------------------------
Nbit4_1      d4      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 2, middle segment
Nbit4_2      d4      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 2, middle segment
Nsw4         iout    code4   d4    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 3 ------------------------------------------------------------------
Nbit3_1      d3      nmid    vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 1, middle segment
Nsw3         iout    code3   d3    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 2 ------------------------------------------------------------------
Nbit2_1      d2      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 4, lower segment
Nbit2_2      d2      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 4, lower segment
Nbit2_3      d2      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 3 of 4, lower segment
Nbit2_4      d2      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 4 of 4, lower segment
Nsw2         iout    code2   d2    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 1 ------------------------------------------------------------------
Nbit1_1      d1      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 2, lower segment
Nbit1_2      d1      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 2 of 2, lower segment
Nsw1         iout    code1   d1    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C
* ---- bit 0 ------------------------------------------------------------------
Nbit0_1      d0      nlo     vss   vss  nmos_lvt  L=40n nfin=1   $ unit 1 of 1, lower segment
Nsw0         iout    code0   d0    vss  nmos_rvt  L=40n nfin=1   $ rvt, 0.01 LSB of leakage at 125 C

* ---- fine segment ------------------------------------------------------------
* Each unit is two branches of four 20 nm gates on nlo, about one bit-0 device of
* 40 nm, so eight gates share the unit's mismatch.
Nfine7a1     f7a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine7a2     f7a1    nlo     f7a0    vss  nmos_lvt  L=20n nfin=1
Nfine7a3     f7a2    nlo     f7a1    vss  nmos_lvt  L=20n nfin=1
Nfine7a4     df7     nlo     f7a2    vss  nmos_lvt  L=20n nfin=1
Nfine7b1     f7b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine7b2     f7b1    nlo     f7b0    vss  nmos_lvt  L=20n nfin=1
Nfine7b3     f7b2    nlo     f7b1    vss  nmos_lvt  L=20n nfin=1
Nfine7b4     df7     nlo     f7b2    vss  nmos_lvt  L=20n nfin=1
Nswf7        iout    fine7   df7    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine6a1     f6a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine6a2     f6a1    nlo     f6a0    vss  nmos_lvt  L=20n nfin=1
Nfine6a3     f6a2    nlo     f6a1    vss  nmos_lvt  L=20n nfin=1
Nfine6a4     df6     nlo     f6a2    vss  nmos_lvt  L=20n nfin=1
Nfine6b1     f6b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine6b2     f6b1    nlo     f6b0    vss  nmos_lvt  L=20n nfin=1
Nfine6b3     f6b2    nlo     f6b1    vss  nmos_lvt  L=20n nfin=1
Nfine6b4     df6     nlo     f6b2    vss  nmos_lvt  L=20n nfin=1
Nswf6        iout    fine6   df6    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine5a1     f5a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine5a2     f5a1    nlo     f5a0    vss  nmos_lvt  L=20n nfin=1
Nfine5a3     f5a2    nlo     f5a1    vss  nmos_lvt  L=20n nfin=1
Nfine5a4     df5     nlo     f5a2    vss  nmos_lvt  L=20n nfin=1
Nfine5b1     f5b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine5b2     f5b1    nlo     f5b0    vss  nmos_lvt  L=20n nfin=1
Nfine5b3     f5b2    nlo     f5b1    vss  nmos_lvt  L=20n nfin=1
Nfine5b4     df5     nlo     f5b2    vss  nmos_lvt  L=20n nfin=1
Nswf5        iout    fine5   df5    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine4a1     f4a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine4a2     f4a1    nlo     f4a0    vss  nmos_lvt  L=20n nfin=1
Nfine4a3     f4a2    nlo     f4a1    vss  nmos_lvt  L=20n nfin=1
Nfine4a4     df4     nlo     f4a2    vss  nmos_lvt  L=20n nfin=1
Nfine4b1     f4b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine4b2     f4b1    nlo     f4b0    vss  nmos_lvt  L=20n nfin=1
Nfine4b3     f4b2    nlo     f4b1    vss  nmos_lvt  L=20n nfin=1
Nfine4b4     df4     nlo     f4b2    vss  nmos_lvt  L=20n nfin=1
Nswf4        iout    fine4   df4    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine3a1     f3a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine3a2     f3a1    nlo     f3a0    vss  nmos_lvt  L=20n nfin=1
Nfine3a3     f3a2    nlo     f3a1    vss  nmos_lvt  L=20n nfin=1
Nfine3a4     df3     nlo     f3a2    vss  nmos_lvt  L=20n nfin=1
Nfine3b1     f3b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine3b2     f3b1    nlo     f3b0    vss  nmos_lvt  L=20n nfin=1
Nfine3b3     f3b2    nlo     f3b1    vss  nmos_lvt  L=20n nfin=1
Nfine3b4     df3     nlo     f3b2    vss  nmos_lvt  L=20n nfin=1
Nswf3        iout    fine3   df3    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine2a1     f2a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine2a2     f2a1    nlo     f2a0    vss  nmos_lvt  L=20n nfin=1
Nfine2a3     f2a2    nlo     f2a1    vss  nmos_lvt  L=20n nfin=1
Nfine2a4     df2     nlo     f2a2    vss  nmos_lvt  L=20n nfin=1
Nfine2b1     f2b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine2b2     f2b1    nlo     f2b0    vss  nmos_lvt  L=20n nfin=1
Nfine2b3     f2b2    nlo     f2b1    vss  nmos_lvt  L=20n nfin=1
Nfine2b4     df2     nlo     f2b2    vss  nmos_lvt  L=20n nfin=1
Nswf2        iout    fine2   df2    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine1a1     f1a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine1a2     f1a1    nlo     f1a0    vss  nmos_lvt  L=20n nfin=1
Nfine1a3     f1a2    nlo     f1a1    vss  nmos_lvt  L=20n nfin=1
Nfine1a4     df1     nlo     f1a2    vss  nmos_lvt  L=20n nfin=1
Nfine1b1     f1b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine1b2     f1b1    nlo     f1b0    vss  nmos_lvt  L=20n nfin=1
Nfine1b3     f1b2    nlo     f1b1    vss  nmos_lvt  L=20n nfin=1
Nfine1b4     df1     nlo     f1b2    vss  nmos_lvt  L=20n nfin=1
Nswf1        iout    fine1   df1    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits
Nfine0a1     f0a0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine0a2     f0a1    nlo     f0a0    vss  nmos_lvt  L=20n nfin=1
Nfine0a3     f0a2    nlo     f0a1    vss  nmos_lvt  L=20n nfin=1
Nfine0a4     df0     nlo     f0a2    vss  nmos_lvt  L=20n nfin=1
Nfine0b1     f0b0    nlo     vss     vss  nmos_lvt  L=20n nfin=1
Nfine0b2     f0b1    nlo     f0b0    vss  nmos_lvt  L=20n nfin=1
Nfine0b3     f0b2    nlo     f0b1    vss  nmos_lvt  L=20n nfin=1
Nfine0b4     df0     nlo     f0b2    vss  nmos_lvt  L=20n nfin=1
Nswf0        iout    fine0   df0    vss  nmos_rvt  L=40n nfin=1   $ rvt, as the lower bits

* ---- wire loads ----------------------------------------------------------------
Cw_pref      pref    vss   {0.15f*wscale}
Cw_nhi       nhi     vss   {0.15f*wscale}
Cw_nmid      nmid    vss   {0.15f*wscale}
Cw_nlo       nlo     vss   {0.15f*wscale}
Cw_d10       d10     vss   {0.15f*wscale}
Cw_d9        d9      vss   {0.15f*wscale}
Cw_d8        d8      vss   {0.15f*wscale}
Cw_d7        d7      vss   {0.15f*wscale}
Cw_d6        d6      vss   {0.15f*wscale}
Cw_d5        d5      vss   {0.15f*wscale}
Cw_d4        d4      vss   {0.15f*wscale}
Cw_d3        d3      vss   {0.15f*wscale}
Cw_d2        d2      vss   {0.15f*wscale}
Cw_d1        d1      vss   {0.15f*wscale}
Cw_d0        d0      vss   {0.15f*wscale}
Cw_df7       df7     vss   {0.15f*wscale}
Cw_df6       df6     vss   {0.15f*wscale}
Cw_df5       df5     vss   {0.15f*wscale}
Cw_df4       df4     vss   {0.15f*wscale}
Cw_df3       df3     vss   {0.15f*wscale}
Cw_df2       df2     vss   {0.15f*wscale}
Cw_df1       df1     vss   {0.15f*wscale}
Cw_df0       df0     vss   {0.15f*wscale}
.ends idac
