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
Ndiode1a       idac    idac    xdiode1 vdd  pmos_slvt L=20n nfin=16        $ one of 8, vsg near 0.3 V leaves the sinks headroom
Ndiode1b       xdiode1 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode2a       idac    idac    xdiode2 vdd  pmos_slvt L=20n nfin=16
Ndiode2b       xdiode2 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode3a       idac    idac    xdiode3 vdd  pmos_slvt L=20n nfin=16
Ndiode3b       xdiode3 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode4a       idac    idac    xdiode4 vdd  pmos_slvt L=20n nfin=16
Ndiode4b       xdiode4 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode5a       idac    idac    xdiode5 vdd  pmos_slvt L=20n nfin=16
Ndiode5b       xdiode5 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode6a       idac    idac    xdiode6 vdd  pmos_slvt L=20n nfin=16
Ndiode6b       xdiode6 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode7a       idac    idac    xdiode7 vdd  pmos_slvt L=20n nfin=16
Ndiode7b       xdiode7 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Ndiode8a       idac    idac    xdiode8 vdd  pmos_slvt L=20n nfin=16
Ndiode8b       xdiode8 idac    vdd     vdd  pmos_slvt L=20n nfin=16
Nidacoff       idac    pdb     vdd     vdd  pmos_lvt  L=20n nfin=2         $ starvers off in power-down

* ---- nmos starve bias ---------------------------------------------------------
* These two mirrors set the NMOS to PMOS starving ratio, so each has 16
* instances like the starvers.
Nmirror1a      nbias   idac    xmirror1 vdd  pmos_slvt L=20n nfin=4        $ one of 16, half the summing current
Nmirror1b      xmirror1 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror2a      nbias   idac    xmirror2 vdd  pmos_slvt L=20n nfin=4
Nmirror2b      xmirror2 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror3a      nbias   idac    xmirror3 vdd  pmos_slvt L=20n nfin=4
Nmirror3b      xmirror3 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror4a      nbias   idac    xmirror4 vdd  pmos_slvt L=20n nfin=4
Nmirror4b      xmirror4 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror5a      nbias   idac    xmirror5 vdd  pmos_slvt L=20n nfin=4
Nmirror5b      xmirror5 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror6a      nbias   idac    xmirror6 vdd  pmos_slvt L=20n nfin=4
Nmirror6b      xmirror6 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror7a      nbias   idac    xmirror7 vdd  pmos_slvt L=20n nfin=4
Nmirror7b      xmirror7 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror8a      nbias   idac    xmirror8 vdd  pmos_slvt L=20n nfin=4
Nmirror8b      xmirror8 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror9a      nbias   idac    xmirror9 vdd  pmos_slvt L=20n nfin=4
Nmirror9b      xmirror9 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror10a     nbias   idac    xmirror10 vdd  pmos_slvt L=20n nfin=4
Nmirror10b     xmirror10 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror11a     nbias   idac    xmirror11 vdd  pmos_slvt L=20n nfin=4
Nmirror11b     xmirror11 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror12a     nbias   idac    xmirror12 vdd  pmos_slvt L=20n nfin=4
Nmirror12b     xmirror12 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror13a     nbias   idac    xmirror13 vdd  pmos_slvt L=20n nfin=4
Nmirror13b     xmirror13 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror14a     nbias   idac    xmirror14 vdd  pmos_slvt L=20n nfin=4
Nmirror14b     xmirror14 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror15a     nbias   idac    xmirror15 vdd  pmos_slvt L=20n nfin=4
Nmirror15b     xmirror15 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nmirror16a     nbias   idac    xmirror16 vdd  pmos_slvt L=20n nfin=4
Nmirror16b     xmirror16 idac    vdd     vdd  pmos_slvt L=20n nfin=4
Nndiode1a      nbias   nbias   xndiode1 vss  nmos_slvt L=20n nfin=2        $ one of 16, sets nmos starvers to the pmos current
Nndiode1b      xndiode1 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode2a      nbias   nbias   xndiode2 vss  nmos_slvt L=20n nfin=2
Nndiode2b      xndiode2 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode3a      nbias   nbias   xndiode3 vss  nmos_slvt L=20n nfin=2
Nndiode3b      xndiode3 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode4a      nbias   nbias   xndiode4 vss  nmos_slvt L=20n nfin=2
Nndiode4b      xndiode4 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode5a      nbias   nbias   xndiode5 vss  nmos_slvt L=20n nfin=2
Nndiode5b      xndiode5 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode6a      nbias   nbias   xndiode6 vss  nmos_slvt L=20n nfin=2
Nndiode6b      xndiode6 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode7a      nbias   nbias   xndiode7 vss  nmos_slvt L=20n nfin=2
Nndiode7b      xndiode7 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode8a      nbias   nbias   xndiode8 vss  nmos_slvt L=20n nfin=2
Nndiode8b      xndiode8 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode9a      nbias   nbias   xndiode9 vss  nmos_slvt L=20n nfin=2
Nndiode9b      xndiode9 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode10a     nbias   nbias   xndiode10 vss  nmos_slvt L=20n nfin=2
Nndiode10b     xndiode10 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode11a     nbias   nbias   xndiode11 vss  nmos_slvt L=20n nfin=2
Nndiode11b     xndiode11 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode12a     nbias   nbias   xndiode12 vss  nmos_slvt L=20n nfin=2
Nndiode12b     xndiode12 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode13a     nbias   nbias   xndiode13 vss  nmos_slvt L=20n nfin=2
Nndiode13b     xndiode13 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode14a     nbias   nbias   xndiode14 vss  nmos_slvt L=20n nfin=2
Nndiode14b     xndiode14 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode15a     nbias   nbias   xndiode15 vss  nmos_slvt L=20n nfin=2
Nndiode15b     xndiode15 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nndiode16a     nbias   nbias   xndiode16 vss  nmos_slvt L=20n nfin=2
Nndiode16b     xndiode16 nbias   vss     vss  nmos_slvt L=20n nfin=2
Nnbiasoff      nbias   pd      vss     vss  nmos_lvt  L=20n nfin=2         $ starvers off in power-down

* ---- base current --------------------------------------------------------------
* The unit gates sit on the filtered nring, and power-down opens their drains,
* so no switch adds its noise at the gates.
Nbase1a        based   nring   xbase1  vss  nmos_lvt  L=20n nfin=1         $ 12 uA at tt, places band 0
Nbase1b        xbase1  nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbase2a        based   nring   xbase2  vss  nmos_lvt  L=20n nfin=1
Nbase2b        xbase2  nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbase3a        based   nring   xbase3  vss  nmos_lvt  L=20n nfin=1
Nbase3b        xbase3  nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbasesw        idac    pdb     based   vss  nmos_lvt  L=20n nfin=4         $ opens the base units in power-down

* ---- band array ------------------------------------------------------------------
Nband3_1a      band3d  nring   xband3_1 vss  nmos_lvt  L=20n nfin=1        $ one of 8 units, 12 uA each at tt
Nband3_1b      xband3_1 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_2a      band3d  nring   xband3_2 vss  nmos_lvt  L=20n nfin=1
Nband3_2b      xband3_2 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_3a      band3d  nring   xband3_3 vss  nmos_lvt  L=20n nfin=1
Nband3_3b      xband3_3 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_4a      band3d  nring   xband3_4 vss  nmos_lvt  L=20n nfin=1
Nband3_4b      xband3_4 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_5a      band3d  nring   xband3_5 vss  nmos_lvt  L=20n nfin=1
Nband3_5b      xband3_5 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_6a      band3d  nring   xband3_6 vss  nmos_lvt  L=20n nfin=1
Nband3_6b      xband3_6 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_7a      band3d  nring   xband3_7 vss  nmos_lvt  L=20n nfin=1
Nband3_7b      xband3_7 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband3_8a      band3d  nring   xband3_8 vss  nmos_lvt  L=20n nfin=1
Nband3_8b      xband3_8 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbandsw3       idac    band3   band3s  vss  nmos_lvt  L=20n nfin=8         $ units stay saturated at band 15
Nbandpd3       band3s  pdb     band3d  vss  nmos_lvt  L=20n nfin=8         $ opens the band in power-down
Nband2_1a      band2d  nring   xband2_1 vss  nmos_lvt  L=20n nfin=1        $ one of 4 units, 12 uA each at tt
Nband2_1b      xband2_1 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband2_2a      band2d  nring   xband2_2 vss  nmos_lvt  L=20n nfin=1
Nband2_2b      xband2_2 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband2_3a      band2d  nring   xband2_3 vss  nmos_lvt  L=20n nfin=1
Nband2_3b      xband2_3 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband2_4a      band2d  nring   xband2_4 vss  nmos_lvt  L=20n nfin=1
Nband2_4b      xband2_4 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbandsw2       idac    band2   band2s  vss  nmos_lvt  L=20n nfin=4         $ units stay saturated at band 15
Nbandpd2       band2s  pdb     band2d  vss  nmos_lvt  L=20n nfin=4         $ opens the band in power-down
Nband1_1a      band1d  nring   xband1_1 vss  nmos_lvt  L=20n nfin=1        $ one of 2 units, 12 uA each at tt
Nband1_1b      xband1_1 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nband1_2a      band1d  nring   xband1_2 vss  nmos_lvt  L=20n nfin=1
Nband1_2b      xband1_2 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbandsw1       idac    band1   band1s  vss  nmos_lvt  L=20n nfin=2         $ units stay saturated at band 15
Nbandpd1       band1s  pdb     band1d  vss  nmos_lvt  L=20n nfin=2         $ opens the band in power-down
Nband0_1a      band0d  nring   xband0_1 vss  nmos_lvt  L=20n nfin=1        $ one unit, 12 uA at tt
Nband0_1b      xband0_1 nring   vss     vss  nmos_lvt  L=20n nfin=1
Nbandsw0       idac    band0   band0s  vss  nmos_lvt  L=20n nfin=1         $ units stay saturated at band 15
Nbandpd0       band0s  pdb     band0d  vss  nmos_lvt  L=20n nfin=1         $ opens the band in power-down

* ---- vprop transconductor ------------------------------------------------------
Nprop1a        idac    vprop   xprop1  vss  nmos_slvt L=20n nfin=4         $ one of 4, gm well above 1/Rprop
Nprop1b        xprop1  vprop   propsrc vss  nmos_slvt L=20n nfin=4
Nprop2a        idac    vprop   xprop2  vss  nmos_slvt L=20n nfin=4
Nprop2b        xprop2  vprop   propsrc vss  nmos_slvt L=20n nfin=4
Nprop3a        idac    vprop   xprop3  vss  nmos_slvt L=20n nfin=4
Nprop3b        xprop3  vprop   propsrc vss  nmos_slvt L=20n nfin=4
Nprop4a        idac    vprop   xprop4  vss  nmos_slvt L=20n nfin=4
Nprop4b        xprop4  vprop   propsrc vss  nmos_slvt L=20n nfin=4
Rprop          propsrc propen  {8.5k*rscale}                               $ sets Kp near 2 GHz/V
Npropen        propen  pdb     vss     vss  nmos_lvt  L=20n nfin=4         $ small against Rprop

* ---- stage 1, osc to n1 -------------------------------------------------------
Npstarve1_1a   vp1     idac    xpstarve1_1 vdd  pmos_slvt L=20n nfin=32    $ one of 16, 20 mV averages to 5 mV
Npstarve1_1b   xpstarve1_1 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_2a   vp1     idac    xpstarve1_2 vdd  pmos_slvt L=20n nfin=32
Npstarve1_2b   xpstarve1_2 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_3a   vp1     idac    xpstarve1_3 vdd  pmos_slvt L=20n nfin=32
Npstarve1_3b   xpstarve1_3 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_4a   vp1     idac    xpstarve1_4 vdd  pmos_slvt L=20n nfin=32
Npstarve1_4b   xpstarve1_4 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_5a   vp1     idac    xpstarve1_5 vdd  pmos_slvt L=20n nfin=32
Npstarve1_5b   xpstarve1_5 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_6a   vp1     idac    xpstarve1_6 vdd  pmos_slvt L=20n nfin=32
Npstarve1_6b   xpstarve1_6 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_7a   vp1     idac    xpstarve1_7 vdd  pmos_slvt L=20n nfin=32
Npstarve1_7b   xpstarve1_7 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_8a   vp1     idac    xpstarve1_8 vdd  pmos_slvt L=20n nfin=32
Npstarve1_8b   xpstarve1_8 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_9a   vp1     idac    xpstarve1_9 vdd  pmos_slvt L=20n nfin=32
Npstarve1_9b   xpstarve1_9 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_10a  vp1     idac    xpstarve1_10 vdd  pmos_slvt L=20n nfin=32
Npstarve1_10b  xpstarve1_10 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_11a  vp1     idac    xpstarve1_11 vdd  pmos_slvt L=20n nfin=32
Npstarve1_11b  xpstarve1_11 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_12a  vp1     idac    xpstarve1_12 vdd  pmos_slvt L=20n nfin=32
Npstarve1_12b  xpstarve1_12 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_13a  vp1     idac    xpstarve1_13 vdd  pmos_slvt L=20n nfin=32
Npstarve1_13b  xpstarve1_13 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_14a  vp1     idac    xpstarve1_14 vdd  pmos_slvt L=20n nfin=32
Npstarve1_14b  xpstarve1_14 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_15a  vp1     idac    xpstarve1_15 vdd  pmos_slvt L=20n nfin=32
Npstarve1_15b  xpstarve1_15 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve1_16a  vp1     idac    xpstarve1_16 vdd  pmos_slvt L=20n nfin=32
Npstarve1_16b  xpstarve1_16 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npcore1        n1      osc     vp1     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore1        n1      osc     vn1     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve1_1a   vn1     nbias   xnstarve1_1 vss  nmos_slvt L=20n nfin=16    $ one of 16, 20 mV averages to 5 mV
Nnstarve1_1b   xnstarve1_1 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_2a   vn1     nbias   xnstarve1_2 vss  nmos_slvt L=20n nfin=16
Nnstarve1_2b   xnstarve1_2 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_3a   vn1     nbias   xnstarve1_3 vss  nmos_slvt L=20n nfin=16
Nnstarve1_3b   xnstarve1_3 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_4a   vn1     nbias   xnstarve1_4 vss  nmos_slvt L=20n nfin=16
Nnstarve1_4b   xnstarve1_4 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_5a   vn1     nbias   xnstarve1_5 vss  nmos_slvt L=20n nfin=16
Nnstarve1_5b   xnstarve1_5 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_6a   vn1     nbias   xnstarve1_6 vss  nmos_slvt L=20n nfin=16
Nnstarve1_6b   xnstarve1_6 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_7a   vn1     nbias   xnstarve1_7 vss  nmos_slvt L=20n nfin=16
Nnstarve1_7b   xnstarve1_7 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_8a   vn1     nbias   xnstarve1_8 vss  nmos_slvt L=20n nfin=16
Nnstarve1_8b   xnstarve1_8 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_9a   vn1     nbias   xnstarve1_9 vss  nmos_slvt L=20n nfin=16
Nnstarve1_9b   xnstarve1_9 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_10a  vn1     nbias   xnstarve1_10 vss  nmos_slvt L=20n nfin=16
Nnstarve1_10b  xnstarve1_10 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_11a  vn1     nbias   xnstarve1_11 vss  nmos_slvt L=20n nfin=16
Nnstarve1_11b  xnstarve1_11 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_12a  vn1     nbias   xnstarve1_12 vss  nmos_slvt L=20n nfin=16
Nnstarve1_12b  xnstarve1_12 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_13a  vn1     nbias   xnstarve1_13 vss  nmos_slvt L=20n nfin=16
Nnstarve1_13b  xnstarve1_13 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_14a  vn1     nbias   xnstarve1_14 vss  nmos_slvt L=20n nfin=16
Nnstarve1_14b  xnstarve1_14 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_15a  vn1     nbias   xnstarve1_15 vss  nmos_slvt L=20n nfin=16
Nnstarve1_15b  xnstarve1_15 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve1_16a  vn1     nbias   xnstarve1_16 vss  nmos_slvt L=20n nfin=16
Nnstarve1_16b  xnstarve1_16 nbias   vss     vss  nmos_slvt L=20n nfin=16
Cnode1         n1      vss     {44f*cscale}                                $ sets the band step near 250 MHz

* ---- stage 2, n1 to n2 -------------------------------------------------------
Npstarve2_1a   vp2     idac    xpstarve2_1 vdd  pmos_slvt L=20n nfin=32    $ one of 16, 20 mV averages to 5 mV
Npstarve2_1b   xpstarve2_1 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_2a   vp2     idac    xpstarve2_2 vdd  pmos_slvt L=20n nfin=32
Npstarve2_2b   xpstarve2_2 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_3a   vp2     idac    xpstarve2_3 vdd  pmos_slvt L=20n nfin=32
Npstarve2_3b   xpstarve2_3 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_4a   vp2     idac    xpstarve2_4 vdd  pmos_slvt L=20n nfin=32
Npstarve2_4b   xpstarve2_4 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_5a   vp2     idac    xpstarve2_5 vdd  pmos_slvt L=20n nfin=32
Npstarve2_5b   xpstarve2_5 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_6a   vp2     idac    xpstarve2_6 vdd  pmos_slvt L=20n nfin=32
Npstarve2_6b   xpstarve2_6 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_7a   vp2     idac    xpstarve2_7 vdd  pmos_slvt L=20n nfin=32
Npstarve2_7b   xpstarve2_7 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_8a   vp2     idac    xpstarve2_8 vdd  pmos_slvt L=20n nfin=32
Npstarve2_8b   xpstarve2_8 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_9a   vp2     idac    xpstarve2_9 vdd  pmos_slvt L=20n nfin=32
Npstarve2_9b   xpstarve2_9 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_10a  vp2     idac    xpstarve2_10 vdd  pmos_slvt L=20n nfin=32
Npstarve2_10b  xpstarve2_10 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_11a  vp2     idac    xpstarve2_11 vdd  pmos_slvt L=20n nfin=32
Npstarve2_11b  xpstarve2_11 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_12a  vp2     idac    xpstarve2_12 vdd  pmos_slvt L=20n nfin=32
Npstarve2_12b  xpstarve2_12 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_13a  vp2     idac    xpstarve2_13 vdd  pmos_slvt L=20n nfin=32
Npstarve2_13b  xpstarve2_13 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_14a  vp2     idac    xpstarve2_14 vdd  pmos_slvt L=20n nfin=32
Npstarve2_14b  xpstarve2_14 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_15a  vp2     idac    xpstarve2_15 vdd  pmos_slvt L=20n nfin=32
Npstarve2_15b  xpstarve2_15 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve2_16a  vp2     idac    xpstarve2_16 vdd  pmos_slvt L=20n nfin=32
Npstarve2_16b  xpstarve2_16 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npcore2        n2      n1      vp2     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore2        n2      n1      vn2     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve2_1a   vn2     nbias   xnstarve2_1 vss  nmos_slvt L=20n nfin=16    $ one of 16, 20 mV averages to 5 mV
Nnstarve2_1b   xnstarve2_1 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_2a   vn2     nbias   xnstarve2_2 vss  nmos_slvt L=20n nfin=16
Nnstarve2_2b   xnstarve2_2 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_3a   vn2     nbias   xnstarve2_3 vss  nmos_slvt L=20n nfin=16
Nnstarve2_3b   xnstarve2_3 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_4a   vn2     nbias   xnstarve2_4 vss  nmos_slvt L=20n nfin=16
Nnstarve2_4b   xnstarve2_4 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_5a   vn2     nbias   xnstarve2_5 vss  nmos_slvt L=20n nfin=16
Nnstarve2_5b   xnstarve2_5 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_6a   vn2     nbias   xnstarve2_6 vss  nmos_slvt L=20n nfin=16
Nnstarve2_6b   xnstarve2_6 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_7a   vn2     nbias   xnstarve2_7 vss  nmos_slvt L=20n nfin=16
Nnstarve2_7b   xnstarve2_7 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_8a   vn2     nbias   xnstarve2_8 vss  nmos_slvt L=20n nfin=16
Nnstarve2_8b   xnstarve2_8 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_9a   vn2     nbias   xnstarve2_9 vss  nmos_slvt L=20n nfin=16
Nnstarve2_9b   xnstarve2_9 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_10a  vn2     nbias   xnstarve2_10 vss  nmos_slvt L=20n nfin=16
Nnstarve2_10b  xnstarve2_10 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_11a  vn2     nbias   xnstarve2_11 vss  nmos_slvt L=20n nfin=16
Nnstarve2_11b  xnstarve2_11 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_12a  vn2     nbias   xnstarve2_12 vss  nmos_slvt L=20n nfin=16
Nnstarve2_12b  xnstarve2_12 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_13a  vn2     nbias   xnstarve2_13 vss  nmos_slvt L=20n nfin=16
Nnstarve2_13b  xnstarve2_13 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_14a  vn2     nbias   xnstarve2_14 vss  nmos_slvt L=20n nfin=16
Nnstarve2_14b  xnstarve2_14 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_15a  vn2     nbias   xnstarve2_15 vss  nmos_slvt L=20n nfin=16
Nnstarve2_15b  xnstarve2_15 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve2_16a  vn2     nbias   xnstarve2_16 vss  nmos_slvt L=20n nfin=16
Nnstarve2_16b  xnstarve2_16 nbias   vss     vss  nmos_slvt L=20n nfin=16
Cnode2         n2      vss     {44f*cscale}                                $ sets the band step near 250 MHz

* ---- stage 3, n2 to osc -------------------------------------------------------
Npstarve3_1a   vp3     idac    xpstarve3_1 vdd  pmos_slvt L=20n nfin=32    $ one of 16, 20 mV averages to 5 mV
Npstarve3_1b   xpstarve3_1 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_2a   vp3     idac    xpstarve3_2 vdd  pmos_slvt L=20n nfin=32
Npstarve3_2b   xpstarve3_2 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_3a   vp3     idac    xpstarve3_3 vdd  pmos_slvt L=20n nfin=32
Npstarve3_3b   xpstarve3_3 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_4a   vp3     idac    xpstarve3_4 vdd  pmos_slvt L=20n nfin=32
Npstarve3_4b   xpstarve3_4 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_5a   vp3     idac    xpstarve3_5 vdd  pmos_slvt L=20n nfin=32
Npstarve3_5b   xpstarve3_5 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_6a   vp3     idac    xpstarve3_6 vdd  pmos_slvt L=20n nfin=32
Npstarve3_6b   xpstarve3_6 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_7a   vp3     idac    xpstarve3_7 vdd  pmos_slvt L=20n nfin=32
Npstarve3_7b   xpstarve3_7 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_8a   vp3     idac    xpstarve3_8 vdd  pmos_slvt L=20n nfin=32
Npstarve3_8b   xpstarve3_8 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_9a   vp3     idac    xpstarve3_9 vdd  pmos_slvt L=20n nfin=32
Npstarve3_9b   xpstarve3_9 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_10a  vp3     idac    xpstarve3_10 vdd  pmos_slvt L=20n nfin=32
Npstarve3_10b  xpstarve3_10 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_11a  vp3     idac    xpstarve3_11 vdd  pmos_slvt L=20n nfin=32
Npstarve3_11b  xpstarve3_11 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_12a  vp3     idac    xpstarve3_12 vdd  pmos_slvt L=20n nfin=32
Npstarve3_12b  xpstarve3_12 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_13a  vp3     idac    xpstarve3_13 vdd  pmos_slvt L=20n nfin=32
Npstarve3_13b  xpstarve3_13 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_14a  vp3     idac    xpstarve3_14 vdd  pmos_slvt L=20n nfin=32
Npstarve3_14b  xpstarve3_14 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_15a  vp3     idac    xpstarve3_15 vdd  pmos_slvt L=20n nfin=32
Npstarve3_15b  xpstarve3_15 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npstarve3_16a  vp3     idac    xpstarve3_16 vdd  pmos_slvt L=20n nfin=32
Npstarve3_16b  xpstarve3_16 idac    vdd     vdd  pmos_slvt L=20n nfin=32
Npcore3        osc     n2      vp3     vdd  pmos_slvt L=20n nfin=224       $ keeps the starvers saturated at the top band
Nncore3        osc     n2      vn3     vss  nmos_slvt L=20n nfin=160       $ keeps the starvers saturated at the top band
Nnstarve3_1a   vn3     nbias   xnstarve3_1 vss  nmos_slvt L=20n nfin=16    $ one of 16, 20 mV averages to 5 mV
Nnstarve3_1b   xnstarve3_1 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_2a   vn3     nbias   xnstarve3_2 vss  nmos_slvt L=20n nfin=16
Nnstarve3_2b   xnstarve3_2 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_3a   vn3     nbias   xnstarve3_3 vss  nmos_slvt L=20n nfin=16
Nnstarve3_3b   xnstarve3_3 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_4a   vn3     nbias   xnstarve3_4 vss  nmos_slvt L=20n nfin=16
Nnstarve3_4b   xnstarve3_4 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_5a   vn3     nbias   xnstarve3_5 vss  nmos_slvt L=20n nfin=16
Nnstarve3_5b   xnstarve3_5 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_6a   vn3     nbias   xnstarve3_6 vss  nmos_slvt L=20n nfin=16
Nnstarve3_6b   xnstarve3_6 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_7a   vn3     nbias   xnstarve3_7 vss  nmos_slvt L=20n nfin=16
Nnstarve3_7b   xnstarve3_7 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_8a   vn3     nbias   xnstarve3_8 vss  nmos_slvt L=20n nfin=16
Nnstarve3_8b   xnstarve3_8 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_9a   vn3     nbias   xnstarve3_9 vss  nmos_slvt L=20n nfin=16
Nnstarve3_9b   xnstarve3_9 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_10a  vn3     nbias   xnstarve3_10 vss  nmos_slvt L=20n nfin=16
Nnstarve3_10b  xnstarve3_10 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_11a  vn3     nbias   xnstarve3_11 vss  nmos_slvt L=20n nfin=16
Nnstarve3_11b  xnstarve3_11 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_12a  vn3     nbias   xnstarve3_12 vss  nmos_slvt L=20n nfin=16
Nnstarve3_12b  xnstarve3_12 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_13a  vn3     nbias   xnstarve3_13 vss  nmos_slvt L=20n nfin=16
Nnstarve3_13b  xnstarve3_13 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_14a  vn3     nbias   xnstarve3_14 vss  nmos_slvt L=20n nfin=16
Nnstarve3_14b  xnstarve3_14 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_15a  vn3     nbias   xnstarve3_15 vss  nmos_slvt L=20n nfin=16
Nnstarve3_15b  xnstarve3_15 nbias   vss     vss  nmos_slvt L=20n nfin=16
Nnstarve3_16a  vn3     nbias   xnstarve3_16 vss  nmos_slvt L=20n nfin=16
Nnstarve3_16b  xnstarve3_16 nbias   vss     vss  nmos_slvt L=20n nfin=16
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
