* ----------------------------------------------------------------------------
* cp.spice   switched proportional pump with dump, R and ripple C
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb force_up force_dn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprop

* ---- control decode -----------------------------------------------------------
* An enable per side: force_dn turns the up sources off and force_up the dn
* sources, so that PFD pulses never disturb a forced current during the trim.
Nfubn     fup_b   force_up  vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nfubp     fup_b   force_up  vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nfdbn     fdn_b   force_dn  vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nfdbp     fdn_b   force_dn  vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nuebn1    ue_b    en        uestk   vss   nmos_lvt   L=20n nfin=1    $ static logic
Nuebn2    uestk   fdn_b     vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nuebp1    ue_b    en        vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nuebp2    ue_b    fdn_b     vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nuen      ue      ue_b      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nuep      ue      ue_b      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Ndebn1    de_b    en        destk   vss   nmos_lvt   L=20n nfin=1    $ static logic
Ndebn2    destk   fup_b     vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Ndebp1    de_b    en        vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Ndebp2    de_b    fup_b     vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nden      de      de_b      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Ndep      de      de_b      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic

* ---- code inverters -------------------------------------------------------------
Nc4n      icp4_b  icp4      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nc4p      icp4_b  icp4      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nc3n      icp3_b  icp3      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nc3p      icp3_b  icp3      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nc2n      icp2_b  icp2      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nc2p      icp2_b  icp2      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nc1n      icp1_b  icp1      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nc1p      icp1_b  icp1      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic
Nc0n      icp0_b  icp0      vss     vss   nmos_lvt   L=20n nfin=1    $ static logic
Nc0p      icp0_b  icp0      vdd     vdd   pmos_lvt   L=20n nfin=1    $ static logic

* ---- up side reference ----------------------------------------------------------
* The sources are self-cascodes (slvt over lvt on one gate), because a single
* device loses 8 to 12 % at the low end of vprop at ss; the stack keeps it near 2.5 %.
* Every source, diode and copy device is two 20 nm gates in series (a and b), which
* keeps the output resistance and flicker noise that set its length.
Nucopya   uref    nbias     ucopyx  vss   nmos_lvt   L=20n nfin=1    $ 10 uA from the shared nbias unit
Nucopyb   ucopyx  nbias     vss     vss   nmos_lvt   L=20n nfin=1
Nuensw    pgate   en        uref    vss   nmos_slvt  L=20n nfin=4    $ drain side, a few mV off the copy
Nudiota   pgate   pgate     udiotx  vdd   pmos_slvt  L=20n nfin=60   $ 2.5 units of 24 fins, 10 uA
Nudiotb   udiotx  pgate     pdmid   vdd   pmos_slvt  L=20n nfin=60
Nudioba   pdmid   pgate     udiobx  vdd   pmos_lvt   L=20n nfin=40   $ 2.5 units of 16 fins, 10 uA
Nudiobb   udiobx  pgate     vdd     vdd   pmos_lvt   L=20n nfin=40
Nuoff     pgate   en        vdd     vdd   pmos_lvt   L=20n nfin=1    $ holds every source off
Nulinen   pgu     ue        pgate   vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nulinep   pgu     ue_b      pgate   vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nulineo   pgu     ue        vdd     vdd   pmos_lvt   L=20n nfin=1    $ up side off

* ---- up side sources, 4 uA unit ----------------------------------------------------
Nut4g     pg4     icp4      pgu     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nup4g     pg4     icp4_b    pgu     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nuo4      pg4     icp4      vdd     vdd   pmos_lvt   L=20n nfin=1    $ bit off
Nut4a     pcom    pg4       ut4x    vdd   pmos_slvt  L=20n nfin=384  $ 16 units of 24 fins, 64 uA
Nut4b     ut4x    pg4       pm4     vdd   pmos_slvt  L=20n nfin=384
Nub4a     pm4     pg4       ub4x    vdd   pmos_lvt   L=20n nfin=256  $ 16 units of 16 fins
Nub4b     ub4x    pg4       vdd     vdd   pmos_lvt   L=20n nfin=256
Nut3g     pg3     icp3      pgu     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nup3g     pg3     icp3_b    pgu     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nuo3      pg3     icp3      vdd     vdd   pmos_lvt   L=20n nfin=1    $ bit off
Nut3a     pcom    pg3       ut3x    vdd   pmos_slvt  L=20n nfin=192  $ 8 units, 32 uA
Nut3b     ut3x    pg3       pm3     vdd   pmos_slvt  L=20n nfin=192
Nub3a     pm3     pg3       ub3x    vdd   pmos_lvt   L=20n nfin=128  $ 8 units
Nub3b     ub3x    pg3       vdd     vdd   pmos_lvt   L=20n nfin=128
Nut2g     pg2     icp2      pgu     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nup2g     pg2     icp2_b    pgu     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nuo2      pg2     icp2      vdd     vdd   pmos_lvt   L=20n nfin=1    $ bit off
Nut2a     pcom    pg2       ut2x    vdd   pmos_slvt  L=20n nfin=96   $ 4 units, 16 uA
Nut2b     ut2x    pg2       pm2     vdd   pmos_slvt  L=20n nfin=96
Nub2a     pm2     pg2       ub2x    vdd   pmos_lvt   L=20n nfin=64   $ 4 units
Nub2b     ub2x    pg2       vdd     vdd   pmos_lvt   L=20n nfin=64
Nut1g     pg1     icp1      pgu     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nup1g     pg1     icp1_b    pgu     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nuo1      pg1     icp1      vdd     vdd   pmos_lvt   L=20n nfin=1    $ bit off
Nut1a     pcom    pg1       ut1x    vdd   pmos_slvt  L=20n nfin=48   $ 2 units, 8 uA
Nut1b     ut1x    pg1       pm1     vdd   pmos_slvt  L=20n nfin=48
Nub1a     pm1     pg1       ub1x    vdd   pmos_lvt   L=20n nfin=32   $ 2 units
Nub1b     ub1x    pg1       vdd     vdd   pmos_lvt   L=20n nfin=32
Nut0g     pg0     icp0      pgu     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nup0g     pg0     icp0_b    pgu     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Nuo0      pg0     icp0      vdd     vdd   pmos_lvt   L=20n nfin=1    $ bit off
Nut0a     pcom    pg0       ut0x    vdd   pmos_slvt  L=20n nfin=24   $ 1 unit, 4 uA
Nut0b     ut0x    pg0       pm0     vdd   pmos_slvt  L=20n nfin=24
Nub0a     pm0     pg0       ub0x    vdd   pmos_lvt   L=20n nfin=16   $ 1 unit
Nub0b     ub0x    pg0       vdd     vdd   pmos_lvt   L=20n nfin=16

* ---- up side steering -------------------------------------------------------------
Nusw      vprop   upb       pcom    vdd   pmos_slvt  L=20n nfin=32   $ about 15 mV at 40 uA, ss
Nudump    pdump   up        pcom    vdd   pmos_slvt  L=20n nfin=32   $ matches Nusw
Nudser    vbp     force_up  pdump   vdd   pmos_slvt  L=20n nfin=64   $ twice as wide, dump drop stays small
Nuforce   vprop   fup_b     pcom    vdd   pmos_slvt  L=20n nfin=32   $ as Nusw

* ---- dn side reference ------------------------------------------------------------
* The dn reference is copied from the up side's own gate line rather than from
* pbias, so that up and dn match without the bias's nbias-to-pbias error and
* without the Vds error of a single L=40n copy. pbias is not used.
Nrcopyta  dref    pgate     rcopytx vdd   pmos_slvt  L=20n nfin=60   $ as the up diode, 10 uA
Nrcopytb  rcopytx pgate     rcmid   vdd   pmos_slvt  L=20n nfin=60
Nrcopyba  rcmid   pgate     rcopybx vdd   pmos_lvt   L=20n nfin=40   $ as the up diode
Nrcopybb  rcopybx pgate     vdd     vdd   pmos_lvt   L=20n nfin=40
Nddiota   dref    dref      ddiotx  vss   nmos_slvt  L=20n nfin=60   $ 2.5 units of 24 fins, 10 uA
Nddiotb   ddiotx  dref      ndmid   vss   nmos_slvt  L=20n nfin=60
Nddioba   ndmid   dref      ddiobx  vss   nmos_lvt   L=20n nfin=40   $ 2.5 units of 16 fins, 10 uA
Nddiobb   ddiobx  dref      vss     vss   nmos_lvt   L=20n nfin=40
Ndlinen   ngd     de        dref    vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndlinep   ngd     de_b      dref    vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndlineo   ngd     de_b      vss     vss   nmos_lvt   L=20n nfin=1    $ dn side off

* ---- dn side sources, 4 uA unit ----------------------------------------------------
Ndt4g     ng4     icp4      ngd     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndp4g     ng4     icp4_b    ngd     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndo4      ng4     icp4_b    vss     vss   nmos_lvt   L=20n nfin=1    $ bit off
Ndt4a     ncom    ng4       dt4x    vss   nmos_slvt  L=20n nfin=384  $ 16 units of 24 fins, 64 uA
Ndt4b     dt4x    ng4       nm4     vss   nmos_slvt  L=20n nfin=384
Ndb4a     nm4     ng4       db4x    vss   nmos_lvt   L=20n nfin=256  $ 16 units of 16 fins
Ndb4b     db4x    ng4       vss     vss   nmos_lvt   L=20n nfin=256
Ndt3g     ng3     icp3      ngd     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndp3g     ng3     icp3_b    ngd     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndo3      ng3     icp3_b    vss     vss   nmos_lvt   L=20n nfin=1    $ bit off
Ndt3a     ncom    ng3       dt3x    vss   nmos_slvt  L=20n nfin=192  $ 8 units, 32 uA
Ndt3b     dt3x    ng3       nm3     vss   nmos_slvt  L=20n nfin=192
Ndb3a     nm3     ng3       db3x    vss   nmos_lvt   L=20n nfin=128  $ 8 units
Ndb3b     db3x    ng3       vss     vss   nmos_lvt   L=20n nfin=128
Ndt2g     ng2     icp2      ngd     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndp2g     ng2     icp2_b    ngd     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndo2      ng2     icp2_b    vss     vss   nmos_lvt   L=20n nfin=1    $ bit off
Ndt2a     ncom    ng2       dt2x    vss   nmos_slvt  L=20n nfin=96   $ 4 units, 16 uA
Ndt2b     dt2x    ng2       nm2     vss   nmos_slvt  L=20n nfin=96
Ndb2a     nm2     ng2       db2x    vss   nmos_lvt   L=20n nfin=64   $ 4 units
Ndb2b     db2x    ng2       vss     vss   nmos_lvt   L=20n nfin=64
Ndt1g     ng1     icp1      ngd     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndp1g     ng1     icp1_b    ngd     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndo1      ng1     icp1_b    vss     vss   nmos_lvt   L=20n nfin=1    $ bit off
Ndt1a     ncom    ng1       dt1x    vss   nmos_slvt  L=20n nfin=48   $ 2 units, 8 uA
Ndt1b     dt1x    ng1       nm1     vss   nmos_slvt  L=20n nfin=48
Ndb1a     nm1     ng1       db1x    vss   nmos_lvt   L=20n nfin=32   $ 2 units
Ndb1b     db1x    ng1       vss     vss   nmos_lvt   L=20n nfin=32
Ndt0g     ng0     icp0      ngd     vss   nmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndp0g     ng0     icp0_b    ngd     vdd   pmos_lvt   L=20n nfin=1    $ gate line pass, no DC current
Ndo0      ng0     icp0_b    vss     vss   nmos_lvt   L=20n nfin=1    $ bit off
Ndt0a     ncom    ng0       dt0x    vss   nmos_slvt  L=20n nfin=24   $ 1 unit, 4 uA
Ndt0b     dt0x    ng0       nm0     vss   nmos_slvt  L=20n nfin=24
Ndb0a     nm0     ng0       db0x    vss   nmos_lvt   L=20n nfin=16   $ 1 unit
Ndb0b     db0x    ng0       vss     vss   nmos_lvt   L=20n nfin=16

* ---- dn side steering -------------------------------------------------------------
Ndsw      vprop   dn        ncom    vss   nmos_slvt  L=20n nfin=24   $ about 15 mV at 40 uA, ss
Nddump    ndump   dnb       ncom    vss   nmos_slvt  L=20n nfin=24   $ matches Ndsw
Nddser    vbp     fdn_b     ndump   vss   nmos_slvt  L=20n nfin=48   $ twice as wide, dump drop stays small
Ndforce   vprop   force_dn  ncom    vss   nmos_slvt  L=20n nfin=24   $ as Ndsw

* ---- proportional resistor and ripple capacitor ---------------------------------------
Rprop     vprop   vbp       {5k*rscale}                          $ Icp*R*Kp sets the crossover
Cripple   vprop   vss       {0.8p*cscale}                        $ 40 MHz pole with 5 kOhm

* ---- wire loads ---------------------------------------------------------------------
Cw_fup_b   fup_b   vss {0.15f*wscale}
Cw_fdn_b   fdn_b   vss {0.15f*wscale}
Cw_ue_b    ue_b    vss {0.15f*wscale}
Cw_uestk   uestk   vss {0.15f*wscale}
Cw_ue      ue      vss {0.15f*wscale}
Cw_de_b    de_b    vss {0.15f*wscale}
Cw_destk   destk   vss {0.15f*wscale}
Cw_de      de      vss {0.15f*wscale}
Cw_icp4_b  icp4_b  vss {0.15f*wscale}
Cw_icp3_b  icp3_b  vss {0.15f*wscale}
Cw_icp2_b  icp2_b  vss {0.15f*wscale}
Cw_icp1_b  icp1_b  vss {0.15f*wscale}
Cw_icp0_b  icp0_b  vss {0.15f*wscale}
Cw_uref    uref    vss {0.15f*wscale}
Cw_pgate   pgate   vss {0.15f*wscale}
Cw_pgu     pgu     vss {0.15f*wscale}
Cw_pdmid   pdmid   vss {0.15f*wscale}
Cw_pg4     pg4     vss {0.15f*wscale}
Cw_pg3     pg3     vss {0.15f*wscale}
Cw_pg2     pg2     vss {0.15f*wscale}
Cw_pg1     pg1     vss {0.15f*wscale}
Cw_pg0     pg0     vss {0.15f*wscale}
Cw_pm4     pm4     vss {0.15f*wscale}
Cw_pm3     pm3     vss {0.15f*wscale}
Cw_pm2     pm2     vss {0.15f*wscale}
Cw_pm1     pm1     vss {0.15f*wscale}
Cw_pm0     pm0     vss {0.15f*wscale}
Cw_pcom    pcom    vss {0.15f*wscale}
Cw_pdump   pdump   vss {0.15f*wscale}
Cw_dref    dref    vss {0.15f*wscale}
Cw_rcmid   rcmid   vss {0.15f*wscale}
Cw_ngd     ngd     vss {0.15f*wscale}
Cw_ndmid   ndmid   vss {0.15f*wscale}
Cw_ng4     ng4     vss {0.15f*wscale}
Cw_ng3     ng3     vss {0.15f*wscale}
Cw_ng2     ng2     vss {0.15f*wscale}
Cw_ng1     ng1     vss {0.15f*wscale}
Cw_ng0     ng0     vss {0.15f*wscale}
Cw_nm4     nm4     vss {0.15f*wscale}
Cw_nm3     nm3     vss {0.15f*wscale}
Cw_nm2     nm2     vss {0.15f*wscale}
Cw_nm1     nm1     vss {0.15f*wscale}
Cw_nm0     nm0     vss {0.15f*wscale}
Cw_ncom    ncom    vss {0.15f*wscale}
Cw_ndump   ndump   vss {0.15f*wscale}
.ends cp
