* ----------------------------------------------------------------------------
* bias.spice   constant-gm reference, mirror biases, nring and vbp
* ----------------------------------------------------------------------------
.subckt bias vdd vss pd fast_start nbias pbias nring vbp

* ---- control inverters ------------------------------------------------------
* Logic only, so single 20 nm gates.
Ninvpdn   pdb   pd         vss   vss  nmos_lvt  L=20n nfin=1     $ drives switch gates only
Ninvpdp   pdb   pd         vdd   vdd  pmos_lvt  L=20n nfin=1     $ also supplies the start-up detector
Ninvfsn   fsb   fast_start vss   vss  nmos_lvt  L=20n nfin=1
Ninvfsp   fsb   fast_start vdd   vdd  pmos_lvt  L=20n nfin=1

* ---- beta multiplier ---------------------------------------------------------
* Every mirror and core device below is a stack of two 20 nm gates, for the
* output resistance and flicker noise that the first cut got from 40 nm.
Ncore1a   gn    gn    xc1   vss  nmos_lvt  L=20n nfin=8      $ 1.35 uA a fin, near weak inversion for headroom
Ncore1b   xc1   gn    vss   vss  nmos_lvt  L=20n nfin=8
Ncore2a   gp    gn    xc2   vss  nmos_lvt  L=20n nfin=64     $ K = 8 against Ncore1
Ncore2b   xc2   gn    rs    vss  nmos_lvt  L=20n nfin=64
Rcore     rs    vss   {7k*rscale}                            $ 10 uA a branch at tt
Ncore3a   gn    gp    xc3   vdd  pmos_lvt  L=20n nfin=8      $ matches Ncore4
Ncore3b   xc3   gp    vdd   vdd  pmos_lvt  L=20n nfin=8
Ncore4a   gp    gp    xc4   vdd  pmos_lvt  L=20n nfin=8      $ low vsg leaves the mirrors headroom
Ncore4b   xc4   gp    vdd   vdd  pmos_lvt  L=20n nfin=8

* ---- start-up ----------------------------------------------------------------
* The detector is a ratioed inverter on gn, supplied from pdb so that it draws
* nothing in power-down. It trips below the running gn at every corner, so the
* kick is off once the core runs. Its devices are single 20 nm gates, since only
* the side of gn matters. A stacked pull-up stalled the time step at the falling
* edge of pd, as the first cut's did.
Nstart1   det   gn    vss   vss  nmos_lvt  L=20n nfin=16     $ pulls det low once gn runs
Nstart2   det   gn    pdb   vdd  pmos_lvt  L=20n nfin=1      $ weak pull-up
Nstart3   gp    det   gn    vss  nmos_lvt  L=20n nfin=1      $ kick from gp into gn
Nstart4   det   pd    vss   vss  nmos_lvt  L=20n nfin=1      $ holds the kick off in power-down

* ---- unit biases -------------------------------------------------------------
Npmirrora pbias gn    xpm   vss  nmos_lvt  L=20n nfin=16     $ 2x Ncore1, 20 uA at low vdsat
Npmirrorb xpm   gn    vss   vss  nmos_lvt  L=20n nfin=16
Npdiodea  pbias pbias xpd   vdd  pmos_lvt  L=20n nfin=2      $ interface device, 10 uA a fin
Npdiodeb  xpd   pbias vdd   vdd  pmos_lvt  L=20n nfin=2
Cpbias    pbias vdd   {0.5p*cscale}                          $ holds pbias against pump switching
Nnmirrora nbias gp    xnm   vdd  pmos_lvt  L=20n nfin=16     $ 2x Ncore4, 20 uA
Nnmirrorb xnm   gp    vdd   vdd  pmos_lvt  L=20n nfin=16
Nndiodea  nbias nbias xnd   vss  nmos_lvt  L=20n nfin=2      $ interface device, 10 uA a fin
Nndiodeb  xnd   nbias vss   vss  nmos_lvt  L=20n nfin=2
Cnbias    nbias vss   {0.5p*cscale}                          $ holds nbias against pump switching

* ---- threshold-referenced current --------------------------------------------
* An amplifier holds vc at vgs, the gate of a diode that carries a copy of the
* Rctat current, so Rctat carries Vgs/R at about 0.6 uA a fin. On the kit's
* cards (kt1 = 0) that Vgs falls by about 1500 ppm/K, where the core current
* rises by about 2400 ppm/K. The inputs sit near 0.27 V, so they are slvt at
* low density, and the tail may leave saturation, which only moves the held
* offset. A bleed from gp starts the branch.
Nctaila   ctail nbias xct   vss  nmos_lvt  L=20n nfin=1      $ 10 uA tail
Nctailb   xct   nbias vss   vss  nmos_lvt  L=20n nfin=1
Nctplusa  cload vc    xcp   vss  nmos_slvt L=20n nfin=8      $ feedback input on the diode side
Nctplusb  xcp   vc    ctail vss  nmos_slvt L=20n nfin=8
Nctminusa og    vgs   xcm   vss  nmos_slvt L=20n nfin=8      $ matches Nctplus
Nctminusb xcm   vgs   ctail vss  nmos_slvt L=20n nfin=8
Nctloada  cload cload xcl   vdd  pmos_lvt  L=20n nfin=2      $ mirror load
Nctloadb  xcl   cload vdd   vdd  pmos_lvt  L=20n nfin=2
Nctlouta  og    cload xco   vdd  pmos_lvt  L=20n nfin=2      $ mirror load
Nctloutb  xco   cload vdd   vdd  pmos_lvt  L=20n nfin=2
Cctamp    og    vdd   {0.05p*cscale}                         $ dominant pole of the loop
Nctouta   vc    og    xcv   vdd  pmos_lvt  L=20n nfin=2      $ 17 uA into Rctat at tt
Nctoutb   xcv   og    vdd   vdd  pmos_lvt  L=20n nfin=2
Rctat     vc    vss   {15.5k*rscale}
Nctcopya  vgs   og    xcc   vdd  pmos_lvt  L=20n nfin=2      $ copy of the Rctat current
Nctcopyb  xcc   og    vdd   vdd  pmos_lvt  L=20n nfin=2
Nctbleeda vgs   gp    xcb   vdd  pmos_lvt  L=20n nfin=1      $ 1.4 uA start
Nctbleedb xcb   gp    vdd   vdd  pmos_lvt  L=20n nfin=1
Nctdiodea vgs   vgs   xcd   vss  nmos_lvt  L=20n nfin=30     $ low density for a steep Vgs
Nctdiodeb xcd   vgs   vss   vss  nmos_lvt  L=20n nfin=30

* ---- ring branch and filter --------------------------------------------------
* nring's current is about half a copy of the core current and half copies of
* the threshold-referenced one. That mix rises by about 360 ppm/K at tt, which
* the ring at a fixed current needs to stay flat (ring note, Section 7).
Nrptata   rdio  gp    xrp   vdd  pmos_lvt  L=20n nfin=110    $ 13.75x Ncore4, 150 uA at tt
Nrptatb   xrp   gp    vdd   vdd  pmos_lvt  L=20n nfin=110
Nrctata   rdio  og    xrc   vdd  pmos_lvt  L=20n nfin=19     $ 9.5x Nctout, 120 uA at tt
Nrctatb   xrc   og    vdd   vdd  pmos_lvt  L=20n nfin=19
Nrdiodea  rdio  rdio  xrd   vss  nmos_lvt  L=20n nfin=22     $ interface device, 12 uA a fin at tt
Nrdiodeb  xrd   rdio  vss   vss  nmos_lvt  L=20n nfin=22
Rring     rdio  nring {10meg*rscale}                         $ 2 kHz with Cring, high R lowers its own noise above the corner
Cring     nring vss   {8p*cscale}                            $ 2 kHz with Rring
Nbypassp  rdio  fsb   nring vdd  pmos_lvt  L=20n nfin=64     $ about 1 kOhm, so charging Cring sets the start
Nbypassn  rdio  fast_start nring vss nmos_lvt L=20n nfin=16  $ helps the bypass while nring is low

* ---- vbp reference -----------------------------------------------------------
* The power-down switches sit at mid-rail on both sides of vdiv, so their
* resistance cancels in the ratio.
Rtop      vdd   dtop  {20k*rscale}                           $ 17 uA, about 12 ns with Cref while bypassed
Ndivtn    dtop  pdb   vdiv  vss  nmos_lvt  L=20n nfin=16     $ matches the lower switch
Ndivtp    dtop  pd    vdiv  vdd  pmos_lvt  L=20n nfin=16     $ matches the lower switch
Ndivbn    vdiv  pdb   dbot  vss  nmos_lvt  L=20n nfin=16     $ matches the upper switch
Ndivbp    vdiv  pd    dbot  vdd  pmos_lvt  L=20n nfin=16     $ matches the upper switch
Rbottom   dbot  vss   {20k*rscale}                           $ equal to Rtop for vdd/2
Rfilter   vdiv  vref  {16meg*rscale}                         $ 10 kHz with Cref, high R lowers its own noise above the corner
Cref      vref  vss   {1p*cscale}                            $ 10 kHz with Rfilter
Nrefbn    vdiv  fast_start vref vss nmos_lvt L=20n nfin=8    $ bypasses Rfilter during start
Nrefbp    vdiv  fsb   vref  vdd  pmos_lvt  L=20n nfin=8      $ bypasses Rfilter during start

* ---- vbp amplifier -----------------------------------------------------------
* vbp drives the side with the diode, so ox follows vbp in phase and the
* output inverter closes a negative loop.
Ntaila    tail  nbias xta   vss  nmos_lvt  L=20n nfin=4      $ 32 uA tail, 4x current halves the amplifier noise
Ntailb    xta   nbias vss   vss  nmos_lvt  L=20n nfin=4
Ninplusa  oa    vbp   xip   vss  nmos_slvt L=20n nfin=16     $ 1 uA a fin, slvt keeps the tail above 0.1 V
Ninplusb  xip   vbp   tail  vss  nmos_slvt L=20n nfin=16
Ninminusa ox    vref  xim   vss  nmos_slvt L=20n nfin=16     $ matches Ninplus
Ninminusb xim   vref  tail  vss  nmos_slvt L=20n nfin=16
Nloadaa   oa    oa    xla   vdd  pmos_lvt  L=20n nfin=8      $ mirror load, 2 uA a fin
Nloadab   xla   oa    vdd   vdd  pmos_lvt  L=20n nfin=8
Nloadba   ox    oa    xlb   vdd  pmos_lvt  L=20n nfin=8      $ mirror load, 2 uA a fin
Nloadbb   xlb   oa    vdd   vdd  pmos_lvt  L=20n nfin=8
Noutpa    vbp   ox    xop   vdd  pmos_lvt  L=20n nfin=16     $ 60 uA at a small ox step, hot corner sets it
Noutpb    xop   ox    vdd   vdd  pmos_lvt  L=20n nfin=16
Noutna    vbp   ox    xon   vss  nmos_lvt  L=20n nfin=8      $ 60 uA at a small ox step, hot corner sets it
Noutnb    xon   ox    vss   vss  nmos_lvt  L=20n nfin=8
Cvbp      vbp   vss   {10p*cscale}                           $ dominant pole, absorbs pump pulses

* ---- power-down --------------------------------------------------------------
* Switches only, so single 20 nm gates.
Npdgn     gn    pd    vss   vss  nmos_lvt  L=20n nfin=1      $ core off
Npdgp     gp    pdb   vdd   vdd  pmos_lvt  L=20n nfin=1      $ core off
Npdnbias  nbias pd    vss   vss  nmos_lvt  L=20n nfin=1      $ nbias to vss
Npdpbias  pbias pdb   vdd   vdd  pmos_lvt  L=20n nfin=1      $ pbias to vdd
Npdog     og    pdb   vdd   vdd  pmos_lvt  L=20n nfin=1      $ threshold-referenced branch off
Npdrdio   rdio  pd    vss   vss  nmos_lvt  L=20n nfin=4      $ ring diode to vss, nring follows through Npdring
Npdring   rdio  pd    nring vss  nmos_lvt  L=20n nfin=4      $ no path to vss, so nothing leaks from nring at 125 C
Npdox     ox    pdb   vdd   vdd  pmos_lvt  L=20n nfin=1      $ parks vbp at vss with no current

* ---- wire loads --------------------------------------------------------------
Cw_pdb    pdb   vss   {0.15f*wscale}
Cw_fsb    fsb   vss   {0.15f*wscale}
Cw_gn     gn    vss   {0.15f*wscale}
Cw_gp     gp    vss   {0.15f*wscale}
Cw_rs     rs    vss   {0.15f*wscale}
Cw_det    det   vss   {0.15f*wscale}
Cw_rdio   rdio  vss   {0.15f*wscale}
Cw_dtop   dtop  vss   {0.15f*wscale}
Cw_vdiv   vdiv  vss   {0.15f*wscale}
Cw_dbot   dbot  vss   {0.15f*wscale}
Cw_vref   vref  vss   {0.15f*wscale}
Cw_tail   tail  vss   {0.15f*wscale}
Cw_oa     oa    vss   {0.15f*wscale}
Cw_ox     ox    vss   {0.15f*wscale}
Cw_ctail  ctail vss   {0.15f*wscale}
Cw_cload  cload vss   {0.15f*wscale}
Cw_og     og    vss   {0.15f*wscale}
Cw_vc     vc    vss   {0.15f*wscale}
Cw_vgs    vgs   vss   {0.15f*wscale}

.ends bias
