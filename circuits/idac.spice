* ----------------------------------------------------------------------------
* idac.spice   11-bit R-2R DAC with an 8-unit fine segment
* ----------------------------------------------------------------------------
.subckt idac vdd vss nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iout

* The coarse code sets a voltage on a resistor ladder, and an amplifier copies it
* onto Rs through Nout, so the steps are resistor ratios and every transistor
* offset becomes a gain or an offset common to all codes.

* ---- reference, 24 uA from nring at tt -----------------------------------------
Nsource1a    xsrc1     nring     vss       vss  nmos_lvt  L=20n nfin=1   m=2    $ 12 uA a stack at tt, as the ring's base units
Nsource1b    pref      nring     xsrc1     vss  nmos_lvt  L=20n nfin=1   m=2
Npref1a      xpref1    pref      vdd       vdd  pmos_lvt  L=20n nfin=1   m=4    $ 6 uA a stack at tt
Npref1b      pref      pref      xpref1    vdd  pmos_lvt  L=20n nfin=1   m=4

* ---- ladder reference, vref = 12 uA x Rref -------------------------------------
* Nfollow repeats the drop of Nrep at the same current, so vref sits at the top
* of Rref. Its 1/gm is about 3 kOhm against the ladder's 1 MOhm.
Npr1a        xpr1      pref      vdd       vdd  pmos_lvt  L=20n nfin=1   m=2
Npr1b        gref      pref      xpr1      vdd  pmos_lvt  L=20n nfin=1   m=2
Nrep         gref      gref      rref      vss  nmos_lvt  L=20n nfin=2   m=4
Rref         rref      vss       {16.67k*rscale}
Nfollow      vdd       gref      vref      vss  nmos_lvt  L=20n nfin=2   m=4
Rfollow      vref      vss       {16.67k*rscale}

* ---- ladder --------------------------------------------------------------------
* Leg k goes to vref while code[k] is high and to vss otherwise, so vdac is
* vref x code / 2048 behind 1 MOhm. The capacitors repeat the resistor ratios,
* which keeps a carry from overshooting while the inner nodes settle.
Rleg0        n0        t0        {2000k*rscale}
Cleg0        n0        t0        {7f*cscale}
Rleg1        n1        t1        {2000k*rscale}
Cleg1        n1        t1        {7f*cscale}
Rlad1        n1        n0        {1000k*rscale}
Clad1        n1        n0        {14f*cscale}
Rleg2        n2        t2        {2000k*rscale}
Cleg2        n2        t2        {7f*cscale}
Rlad2        n2        n1        {1000k*rscale}
Clad2        n2        n1        {14f*cscale}
Rleg3        n3        t3        {2000k*rscale}
Cleg3        n3        t3        {7f*cscale}
Rlad3        n3        n2        {1000k*rscale}
Clad3        n3        n2        {14f*cscale}
Rleg4        n4        t4        {2000k*rscale}
Cleg4        n4        t4        {7f*cscale}
Rlad4        n4        n3        {1000k*rscale}
Clad4        n4        n3        {14f*cscale}
Rleg5        n5        t5        {2000k*rscale}
Cleg5        n5        t5        {7f*cscale}
Rlad5        n5        n4        {1000k*rscale}
Clad5        n5        n4        {14f*cscale}
Rleg6        n6        t6        {2000k*rscale}
Cleg6        n6        t6        {7f*cscale}
Rlad6        n6        n5        {1000k*rscale}
Clad6        n6        n5        {14f*cscale}
Rleg7        n7        t7        {2000k*rscale}
Cleg7        n7        t7        {7f*cscale}
Rlad7        n7        n6        {1000k*rscale}
Clad7        n7        n6        {14f*cscale}
Rleg8        n8        t8        {2000k*rscale}
Cleg8        n8        t8        {7f*cscale}
Rlad8        n8        n7        {1000k*rscale}
Clad8        n8        n7        {14f*cscale}
Rleg9        n9        t9        {2000k*rscale}
Cleg9        n9        t9        {7f*cscale}
Rlad9        n9        n8        {1000k*rscale}
Clad9        n9        n8        {14f*cscale}
Rleg10       vdac      t10       {2000k*rscale}
Cleg10       vdac      t10       {7f*cscale}
Rlad10       vdac      n9        {1000k*rscale}
Clad10       vdac      n9        {14f*cscale}
Rterm        n0        tterm     {2000k*rscale}
Cterm        n0        tterm     {7f*cscale}
Nterm        tterm     vdd       vss       vss  nmos_lvt  L=20n nfin=2          $ as an on leg switch
* Rx lifts vdac by about 16 mV, so the amplifier still regulates at code 0 in a
* seed whose offset is negative.
Rx           vref      vdac      {10000k*rscale}

* ---- leg switches --------------------------------------------------------------
* Each switch is 2 fins so that its resistance, a few kOhm, stays near 0.3 % of a leg.
Ninvp10      codeb10   code10    vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn10      codeb10   code10    vss       vss  nmos_lvt  L=20n nfin=1
Nhigh10      t10       code10    vref      vss  nmos_lvt  L=20n nfin=2
Nlow10       t10       codeb10   vss       vss  nmos_lvt  L=20n nfin=2
Ninvp9       codeb9    code9     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn9       codeb9    code9     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh9       t9        code9     vref      vss  nmos_lvt  L=20n nfin=2
Nlow9        t9        codeb9    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp8       codeb8    code8     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn8       codeb8    code8     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh8       t8        code8     vref      vss  nmos_lvt  L=20n nfin=2
Nlow8        t8        codeb8    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp7       codeb7    code7     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn7       codeb7    code7     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh7       t7        code7     vref      vss  nmos_lvt  L=20n nfin=2
Nlow7        t7        codeb7    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp6       codeb6    code6     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn6       codeb6    code6     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh6       t6        code6     vref      vss  nmos_lvt  L=20n nfin=2
Nlow6        t6        codeb6    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp5       codeb5    code5     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn5       codeb5    code5     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh5       t5        code5     vref      vss  nmos_lvt  L=20n nfin=2
Nlow5        t5        codeb5    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp4       codeb4    code4     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn4       codeb4    code4     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh4       t4        code4     vref      vss  nmos_lvt  L=20n nfin=2
Nlow4        t4        codeb4    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp3       codeb3    code3     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn3       codeb3    code3     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh3       t3        code3     vref      vss  nmos_lvt  L=20n nfin=2
Nlow3        t3        codeb3    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp2       codeb2    code2     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn2       codeb2    code2     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh2       t2        code2     vref      vss  nmos_lvt  L=20n nfin=2
Nlow2        t2        codeb2    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp1       codeb1    code1     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn1       codeb1    code1     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh1       t1        code1     vref      vss  nmos_lvt  L=20n nfin=2
Nlow1        t1        codeb1    vss       vss  nmos_lvt  L=20n nfin=2
Ninvp0       codeb0    code0     vdd       vdd  pmos_lvt  L=20n nfin=1
Ninvn0       codeb0    code0     vss       vss  nmos_lvt  L=20n nfin=1
Nhigh0       t0        code0     vref      vss  nmos_lvt  L=20n nfin=2
Nlow0        t0        codeb0    vss       vss  nmos_lvt  L=20n nfin=2

* ---- amplifier -----------------------------------------------------------------
* Two stages hold vs at vdac. The input pair is rvt and the load slvt, so that the
* pair keeps its drop with vdac near vss. Its offset only shifts every code, and the
* 64 gates a side keep it near 5 mV.
Npt1a        xpt1      pref      vdd       vdd  pmos_lvt  L=20n nfin=1   m=2    $ 12 uA tail at tt
Npt1b        tail      pref      xpt1      vdd  pmos_lvt  L=20n nfin=1   m=2
Nin1a        xin1      vs        tail      vdd  pmos_rvt  L=20n nfin=1   m=32
Nin1b        oa        vs        xin1      vdd  pmos_rvt  L=20n nfin=1   m=32
Nin2a        xin2      vdac      tail      vdd  pmos_rvt  L=20n nfin=1   m=32
Nin2b        ob        vdac      xin2      vdd  pmos_rvt  L=20n nfin=1   m=32
Nload1a      xld1      oa        vss       vss  nmos_slvt L=20n nfin=1   m=32
Nload1b      oa        oa        xld1      vss  nmos_slvt L=20n nfin=1   m=32
Nload2a      xld2      oa        vss       vss  nmos_slvt L=20n nfin=1   m=32
Nload2b      ob        oa        xld2      vss  nmos_slvt L=20n nfin=1   m=32
Npg1a        xpg1      pref      vdd       vdd  pmos_lvt  L=20n nfin=1   m=2    $ 12 uA at tt
Npg1b        gout      pref      xpg1      vdd  pmos_lvt  L=20n nfin=1   m=2
Nstagea      xst       ob        vss       vss  nmos_slvt L=20n nfin=1   m=64   $ the load's density, for no built-in offset
Nstageb      gout      ob        xst       vss  nmos_slvt L=20n nfin=1   m=64
Rz           gout      cz        {1k*rscale}
Cc           cz        ob        {50f*cscale}
Nout         iout      gout      vs        vss  nmos_lvt  L=20n nfin=4   m=4
Rs           vs        vss       {5.39k*rscale}               $ 14.5 nA a code at tt

* ---- fine segment ----------------------------------------------------------------
* Eight equal units, unit k on while fine[k] is high. A unit is two branches of
* four gates on nlo, so its offset is the mean of eight gates, and the diode's 16
* gates set the common part. The diode's fins set the unit near one code.
Nplo1a       xlo1      pref      vdd       vdd  pmos_lvt  L=20n nfin=1   m=4    $ 24 uA at tt
Nplo1b       nlo       pref      xlo1      vdd  pmos_lvt  L=20n nfin=1   m=4
Nnlo1a       xnlo1     nlo       vss       vss  nmos_lvt  L=20n nfin=231 m=8
Nnlo1b       nlo       nlo       xnlo1     vss  nmos_lvt  L=20n nfin=231 m=8
Nfine7a      xf7a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine7b      xf7b      nlo       xf7a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine7c      xf7c      nlo       xf7b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine7d      df7       nlo       xf7c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf7        iout      fine7     df7       vss  nmos_rvt  L=20n nfin=1
Nfine6a      xf6a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine6b      xf6b      nlo       xf6a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine6c      xf6c      nlo       xf6b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine6d      df6       nlo       xf6c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf6        iout      fine6     df6       vss  nmos_rvt  L=20n nfin=1
Nfine5a      xf5a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine5b      xf5b      nlo       xf5a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine5c      xf5c      nlo       xf5b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine5d      df5       nlo       xf5c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf5        iout      fine5     df5       vss  nmos_rvt  L=20n nfin=1
Nfine4a      xf4a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine4b      xf4b      nlo       xf4a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine4c      xf4c      nlo       xf4b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine4d      df4       nlo       xf4c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf4        iout      fine4     df4       vss  nmos_rvt  L=20n nfin=1
Nfine3a      xf3a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine3b      xf3b      nlo       xf3a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine3c      xf3c      nlo       xf3b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine3d      df3       nlo       xf3c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf3        iout      fine3     df3       vss  nmos_rvt  L=20n nfin=1
Nfine2a      xf2a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine2b      xf2b      nlo       xf2a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine2c      xf2c      nlo       xf2b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine2d      df2       nlo       xf2c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf2        iout      fine2     df2       vss  nmos_rvt  L=20n nfin=1
Nfine1a      xf1a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine1b      xf1b      nlo       xf1a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine1c      xf1c      nlo       xf1b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine1d      df1       nlo       xf1c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf1        iout      fine1     df1       vss  nmos_rvt  L=20n nfin=1
Nfine0a      xf0a      nlo       vss       vss  nmos_lvt  L=20n nfin=1   m=2
Nfine0b      xf0b      nlo       xf0a      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine0c      xf0c      nlo       xf0b      vss  nmos_lvt  L=20n nfin=1   m=2
Nfine0d      df0       nlo       xf0c      vss  nmos_lvt  L=20n nfin=1   m=2
Nswf0        iout      fine0     df0       vss  nmos_rvt  L=20n nfin=1

* ---- wire loads ------------------------------------------------------------------
Cw_pref      pref      vss  {0.15f*wscale}
Cw_gref      gref      vss  {0.15f*wscale}
Cw_rref      rref      vss  {0.15f*wscale}
Cw_vref      vref      vss  {0.15f*wscale}
Cw_vdac      vdac      vss  {0.15f*wscale}
Cw_n0        n0        vss  {0.15f*wscale}
Cw_n1        n1        vss  {0.15f*wscale}
Cw_n2        n2        vss  {0.15f*wscale}
Cw_n3        n3        vss  {0.15f*wscale}
Cw_n4        n4        vss  {0.15f*wscale}
Cw_n5        n5        vss  {0.15f*wscale}
Cw_n6        n6        vss  {0.15f*wscale}
Cw_n7        n7        vss  {0.15f*wscale}
Cw_n8        n8        vss  {0.15f*wscale}
Cw_n9        n9        vss  {0.15f*wscale}
Cw_tterm     tterm     vss  {0.15f*wscale}
Cw_t0        t0        vss  {0.15f*wscale}
Cw_t1        t1        vss  {0.15f*wscale}
Cw_t2        t2        vss  {0.15f*wscale}
Cw_t3        t3        vss  {0.15f*wscale}
Cw_t4        t4        vss  {0.15f*wscale}
Cw_t5        t5        vss  {0.15f*wscale}
Cw_t6        t6        vss  {0.15f*wscale}
Cw_t7        t7        vss  {0.15f*wscale}
Cw_t8        t8        vss  {0.15f*wscale}
Cw_t9        t9        vss  {0.15f*wscale}
Cw_t10       t10       vss  {0.15f*wscale}
Cw_codeb0    codeb0    vss  {0.15f*wscale}
Cw_codeb1    codeb1    vss  {0.15f*wscale}
Cw_codeb2    codeb2    vss  {0.15f*wscale}
Cw_codeb3    codeb3    vss  {0.15f*wscale}
Cw_codeb4    codeb4    vss  {0.15f*wscale}
Cw_codeb5    codeb5    vss  {0.15f*wscale}
Cw_codeb6    codeb6    vss  {0.15f*wscale}
Cw_codeb7    codeb7    vss  {0.15f*wscale}
Cw_codeb8    codeb8    vss  {0.15f*wscale}
Cw_codeb9    codeb9    vss  {0.15f*wscale}
Cw_codeb10   codeb10   vss  {0.15f*wscale}
Cw_tail      tail      vss  {0.15f*wscale}
Cw_oa        oa        vss  {0.15f*wscale}
Cw_ob        ob        vss  {0.15f*wscale}
Cw_gout      gout      vss  {0.15f*wscale}
Cw_cz        cz        vss  {0.15f*wscale}
Cw_vs        vs        vss  {0.15f*wscale}
Cw_nlo       nlo       vss  {0.15f*wscale}
Cw_df0       df0       vss  {0.15f*wscale}
Cw_df1       df1       vss  {0.15f*wscale}
Cw_df2       df2       vss  {0.15f*wscale}
Cw_df3       df3       vss  {0.15f*wscale}
Cw_df4       df4       vss  {0.15f*wscale}
Cw_df5       df5       vss  {0.15f*wscale}
Cw_df6       df6       vss  {0.15f*wscale}
Cw_df7       df7       vss  {0.15f*wscale}
.ends idac
