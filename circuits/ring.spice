* ----------------------------------------------------------------------------
* ring.spice   current-starved three-stage ring with bands
* ----------------------------------------------------------------------------
.subckt ring vdd vss pd nring band3 band2 band1 band0 idac vprop osc

* ---- power-down inverter -----------------------------------------------------
Npdinvp        pdb     pd      vdd     vdd  pmos_lvt  L=20n nfin=1         $ logic only
Npdinvn        pdb     pd      vss     vss  nmos_lvt  L=20n nfin=1         $ logic only

* ---- summing node diode -------------------------------------------------------
* Every mirror and starver below is a stack of two 20 nm gates, for the flicker
* noise and output resistance of the first cut's 40 nm. The diode's own offset
* moves the PMOS and NMOS starvers together, so it shifts the frequency, which
* the loop takes out, and not the duty. It keeps 8 instances.
Ndiodea        idac    idac    xdiode  vdd  pmos_slvt L=20n nfin=16 m=8     $ 8 in parallel, vsg near 0.3 V leaves the sinks headroom
Ndiodeb        xdiode  idac    vdd     vdd  pmos_slvt L=20n nfin=16 m=8
Nidacoff       idac    pdb     vdd     vdd  pmos_lvt  L=20n nfin=2         $ starvers off in power-down

* ---- nmos starve bias ---------------------------------------------------------
* These two mirrors set the NMOS to PMOS starving ratio, so each has 16
* instances like the starvers.
Nmirrora       nbias   idac    xmirror vdd  pmos_slvt L=20n nfin=4 m=16     $ 16 in parallel, half the summing current
Nmirrorb       xmirror idac    vdd     vdd  pmos_slvt L=20n nfin=4 m=16
Nndiodea       nbias   nbias   xndiode vss  nmos_slvt L=20n nfin=2 m=16     $ 16 in parallel, sets nmos starvers to the pmos current
Nndiodeb       xndiode nbias   vss     vss  nmos_slvt L=20n nfin=2 m=16
Nnbiasoff      nbias   pd      vss     vss  nmos_lvt  L=20n nfin=2         $ starvers off in power-down

* ---- base current --------------------------------------------------------------
* The unit gates sit on the filtered nring, and power-down opens their drains,
* so no switch adds its noise at the gates.
Nbasea         based   nring   xbase   vss  nmos_lvt  L=20n nfin=1 m=3      $ 3 in parallel, 12 uA at tt, places band 0
Nbaseb         xbase   nring   vss     vss  nmos_lvt  L=20n nfin=1 m=3
Nbasesw        idac    pdb     based   vss  nmos_lvt  L=20n nfin=4         $ opens the base units in power-down

* ---- band array ------------------------------------------------------------------
Nband3a        band3d  nring   xband3  vss  nmos_lvt  L=20n nfin=1 m=8      $ 8 units, 12 uA each at tt
Nband3b        xband3  nring   vss     vss  nmos_lvt  L=20n nfin=1 m=8
Nbandsw3       idac    band3   band3s  vss  nmos_lvt  L=20n nfin=8         $ units stay saturated at band 15
Nbandpd3       band3s  pdb     band3d  vss  nmos_lvt  L=20n nfin=8         $ opens the band in power-down
Nband2a        band2d  nring   xband2  vss  nmos_lvt  L=20n nfin=1 m=4      $ 4 units, 12 uA each at tt
Nband2b        xband2  nring   vss     vss  nmos_lvt  L=20n nfin=1 m=4
Nbandsw2       idac    band2   band2s  vss  nmos_lvt  L=20n nfin=4         $ units stay saturated at band 15
Nbandpd2       band2s  pdb     band2d  vss  nmos_lvt  L=20n nfin=4         $ opens the band in power-down
Nband1a        band1d  nring   xband1  vss  nmos_lvt  L=20n nfin=1 m=2      $ 2 units, 12 uA each at tt
Nband1b        xband1  nring   vss     vss  nmos_lvt  L=20n nfin=1 m=2
Nbandsw1       idac    band1   band1s  vss  nmos_lvt  L=20n nfin=2         $ units stay saturated at band 15
Nbandpd1       band1s  pdb     band1d  vss  nmos_lvt  L=20n nfin=2         $ opens the band in power-down
Nband0_1a      band0d  nring   xband0_1 vss  nmos_lvt  L=20n nfin=1        $ one unit, 12 uA at tt
Nband0_1b      xband0_1 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbandsw0       idac    band0   band0s  vss  nmos_lvt  L=20n nfin=1         $ units stay saturated at band 15
Nbandpd0       band0s  pdb     band0d  vss  nmos_lvt  L=20n nfin=1         $ opens the band in power-down

* ---- vprop transconductor ------------------------------------------------------
Npropa         idac    vprop   xprop   vss  nmos_slvt L=20n nfin=4 m=4      $ 4 in parallel, gm well above 1/Rprop
Npropb         xprop   vprop   propsrc vss  nmos_slvt L=20n nfin=4 m=4
Rprop          propsrc propen  {8.5k*rscale}                               $ sets Kp near 2 GHz/V
Npropen        propen  pdb     vss     vss  nmos_lvt  L=20n nfin=4         $ small against Rprop

* ---- stage 1, osc to n1 -------------------------------------------------------
Npstarve1a     vp1     idac    xpstarve1 vdd  pmos_slvt L=20n nfin=32 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Npstarve1b     xpstarve1 idac    vdd     vdd  pmos_slvt L=20n nfin=32 m=16
Npcore1        n1      osc     vp1     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore1        n1      osc     vn1     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve1a     vn1     nbias   xnstarve1 vss  nmos_slvt L=20n nfin=16 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Nnstarve1b     xnstarve1 nbias   vss     vss  nmos_slvt L=20n nfin=16 m=16
Cnode1         n1      vss     {44f*cscale}                                $ sets the band step near 250 MHz

* ---- stage 2, n1 to n2 -------------------------------------------------------
Npstarve2a     vp2     idac    xpstarve2 vdd  pmos_slvt L=20n nfin=32 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Npstarve2b     xpstarve2 idac    vdd     vdd  pmos_slvt L=20n nfin=32 m=16
Npcore2        n2      n1      vp2     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore2        n2      n1      vn2     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve2a     vn2     nbias   xnstarve2 vss  nmos_slvt L=20n nfin=16 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Nnstarve2b     xnstarve2 nbias   vss     vss  nmos_slvt L=20n nfin=16 m=16
Cnode2         n2      vss     {44f*cscale}                                $ sets the band step near 250 MHz

* ---- stage 3, n2 to osc -------------------------------------------------------
Npstarve3a     vp3     idac    xpstarve3 vdd  pmos_slvt L=20n nfin=32 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Npstarve3b     xpstarve3 idac    vdd     vdd  pmos_slvt L=20n nfin=32 m=16
Npcore3        osc     n2      vp3     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore3        osc     n2      vn3     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve3a     vn3     nbias   xnstarve3 vss  nmos_slvt L=20n nfin=16 m=16  $ 16 in parallel, 20 mV averages to 5 mV
Nnstarve3b     xnstarve3 nbias   vss     vss  nmos_slvt L=20n nfin=16 m=16
Cnode3         osc     vss     {44f*cscale}                                $ sets the band step near 250 MHz

* ---- power-down levels -------------------------------------------------------
Noscoff        osc     pd      vss     vss  nmos_lvt  L=20n nfin=1         $ holds osc low
Nn1on          n1      pdb     vdd     vdd  pmos_lvt  L=20n nfin=1         $ holds n1 high
Nn2off         n2      pd      vss     vss  nmos_lvt  L=20n nfin=1         $ holds n2 low

* ---- wire loads ----------------------------------------------------------------
Cw_pdb         pdb     vss     {0.15f*wscale}
Cw_nbias       nbias   vss     {0.15f*wscale}
Cw_based       based   vss     {0.15f*wscale}
Cw_propsrc     propsrc vss     {0.15f*wscale}
Cw_propen      propen  vss     {0.15f*wscale}
Cw_band3d      band3d  vss     {0.15f*wscale}
Cw_band2d      band2d  vss     {0.15f*wscale}
Cw_band1d      band1d  vss     {0.15f*wscale}
Cw_band0d      band0d  vss     {0.15f*wscale}
Cw_band3s      band3s  vss     {0.15f*wscale}
Cw_band2s      band2s  vss     {0.15f*wscale}
Cw_band1s      band1s  vss     {0.15f*wscale}
Cw_band0s      band0s  vss     {0.15f*wscale}
Cw_vp1         vp1     vss     {0.15f*wscale}
Cw_vn1         vn1     vss     {0.15f*wscale}
Cw_vp2         vp2     vss     {0.15f*wscale}
Cw_vn2         vn2     vss     {0.15f*wscale}
Cw_vp3         vp3     vss     {0.15f*wscale}
Cw_vn3         vn3     vss     {0.15f*wscale}
Cw_n1          n1      vss     {0.15f*wscale}
Cw_n2          n2      vss     {0.15f*wscale}
.ends ring
