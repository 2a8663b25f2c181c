cp bench: forced pump current against vprop at code 10
* ----------------------------------------------------------------------------
* cp.sp   pump current and up/dn match over the vprop swing
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../circuits/cp.spice

Vdd       vdd     0       {vdd}
Vcpsup    vdd     vddcp   0

* ---- bias stand-in ------------------------------------------------------------
* Diode references at the shared 10 uA unit, each a stack of two 20 nm gates as
* the bias's interface devices, and vbp from a source through a small resistor.
Inbias    vdd     nbias   10u
Nnbiasa   nbias   nbias   nbiasx  0     nmos_lvt   L=20n nfin=1
Nnbiasb   nbiasx  nbias   0       0     nmos_lvt   L=20n nfin=1
Ipbias    pbias   0       10u
Npbiasa   pbias   pbias   pbiasx  vdd   pmos_lvt   L=20n nfin=1
Npbiasb   pbiasx  pbias   vdd     vdd   pmos_lvt   L=20n nfin=1
Vvbp      vbpsrc  0       {vdd/2}
Rvbp      vbpsrc  vbp     {100*rscale}

* ---- control drivers ------------------------------------------------------------
* Each source sets the complement of its pin, because a kit inverter drives every pin.
Vup_in    up_in   0       dc {vdd} pulse({vdd} {vdd} 0 20p 20p 1n 4n)
Vdn_in    dn_in   0       dc {vdd} pulse({vdd} {vdd} 0 20p 20p 1n 4n)
Vfu_in    fu_in   0       {vdd}
Vfd_in    fd_in   0       {vdd}
Ven_in    en_in   0       0
Vc4_in    c4_in   0       {vdd}
Vc3_in    c3_in   0       0
Vc2_in    c2_in   0       {vdd}
Vc1_in    c1_in   0       0
Vc0_in    c0_in   0       {vdd}
Xup       0 vdd   up_in   up      INVx1_ASAP7_75t_R
Xupb      0 vdd   up      upb     INVx1_ASAP7_75t_R
Xdn       0 vdd   dn_in   dn      INVx1_ASAP7_75t_R
Xdnb      0 vdd   dn      dnb     INVx1_ASAP7_75t_R
Xfu       0 vdd   fu_in   fup     INVx1_ASAP7_75t_R
Xfd       0 vdd   fd_in   fdn     INVx1_ASAP7_75t_R
Xen       0 vdd   en_in   en      INVx1_ASAP7_75t_R
Xc4       0 vdd   c4_in   icp4    INVx1_ASAP7_75t_R
Xc3       0 vdd   c3_in   icp3    INVx1_ASAP7_75t_R
Xc2       0 vdd   c2_in   icp2    INVx1_ASAP7_75t_R
Xc1       0 vdd   c1_in   icp1    INVx1_ASAP7_75t_R
Xc0       0 vdd   c0_in   icp0    INVx1_ASAP7_75t_R

* ---- pump under test ---------------------------------------------------------------
Xcp       vddcp 0 up upb dn dnb fup fdn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprop cp
Vhold     vprop   vhold   0
Rhold     vhold   vbp     1m

* Off self-cascode stacks leave mid nodes set by leakage alone, and the
* operating point with the pump disabled fails at ff cold without a shunt.
.option rshunt=1e10

* ---- port loads --------------------------------------------------------------------
Cl_up     up      0 {1f*wscale}
Cl_upb    upb     0 {1f*wscale}
Cl_dn     dn      0 {1f*wscale}
Cl_dnb    dnb     0 {1f*wscale}
Cl_fup    fup     0 {1f*wscale}
Cl_fdn    fdn     0 {1f*wscale}
Cl_en     en      0 {1f*wscale}
Cl_icp4   icp4    0 {1f*wscale}
Cl_icp3   icp3    0 {1f*wscale}
Cl_icp2   icp2    0 {1f*wscale}
Cl_icp1   icp1    0 {1f*wscale}
Cl_icp0   icp0    0 {1f*wscale}
Cl_nbias  nbias   0 {1f*wscale}
Cl_pbias  pbias   0 {1f*wscale}
Cl_vbp    vbp     0 {1f*wscale}
Cl_vprop  vprop   0 {1f*wscale}

.csparam supply={vdd}
.csparam rprop={5k*rscale}

.control
* made before the first analysis, so that they live in the const plot across runs
let leak_up_mv = 0
let leak_dn_mv = 0
let leak_peak_mv = 0

* pump current is the hold source's current plus the current of the 5k resistor
dc Vhold -0.15 0.15 0.15
let iidle = i(Vhold) + v(vprop,vbp)/rprop
let pidle = i(Vcpsup)*supply
alter Vfu_in dc = 0
dc Vhold -0.15 0.15 0.15
let iup = i(Vhold) + v(vprop,vbp)/rprop
alter Vfu_in dc = $&supply
alter Vfd_in dc = 0
dc Vhold -0.15 0.15 0.15
let idn = -(i(Vhold) + v(vprop,vbp)/rprop)
alter Vfd_in dc = $&supply
alter Ven_in dc = $&supply
alter Vfu_in dc = 0
dc Vhold -0.15 0.15 0.15
let ioff = i(Vhold) + v(vprop,vbp)/rprop

* each dc run is its own plot, dc1 idle, dc2 up, dc3 dn, dc4 disabled
let iup = dc2.iup
let idn = dc3.idn
let iidle = dc1.iidle
let pidle = dc1.pidle
let iup_low_ua  = iup[0]*1e6
let iup_ua      = iup[1]*1e6
let iup_high_ua = iup[2]*1e6
let idn_low_ua  = idn[0]*1e6
let idn_ua      = idn[1]*1e6
let idn_high_ua = idn[2]*1e6
let dev = vector(4)
let dev[0] = abs(iup[0]/iup[1]-1)
let dev[1] = abs(iup[2]/iup[1]-1)
let dev[2] = abs(idn[0]/idn[1]-1)
let dev[3] = abs(idn[2]/idn[1]-1)
let icp_error_pct = 100*vecmax(dev)
let mismatch_pct  = 200*(iup[1]-idn[1])/(iup[1]+idn[1])
let idle_ua       = 1e6*vecmax(abs(iidle))
let off_ua        = 1e6*vecmax(abs(ioff))
let static_uw     = 1e6*pidle[1]
echo "iup_low_ua = $&iup_low_ua"
echo "iup_ua = $&iup_ua"
echo "iup_high_ua = $&iup_high_ua"
echo "idn_low_ua = $&idn_low_ua"
echo "idn_ua = $&idn_ua"
echo "idn_high_ua = $&idn_high_ua"
echo "icp_error_pct = $&icp_error_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "idle_ua = $&idle_ua"
echo "off_ua = $&off_ua"
echo "static_uw = $&static_uw"

* ---- vprop with the pump disabled over the band search ----------------------------
* BIAS, SEARCH and NEXT hold en low for 232 reference cycles (928 ns) while the PFD
* keeps switching. Its pulses are taken as wide as the search can make them, up for
* the first half and dn for the second, so each leakage path is met with its switch on.
alter Ven_in dc = $&supply
alter Vfu_in dc = $&supply
alter Vfd_in dc = $&supply
alter Rhold = 1e12
alter @Vup_in[pulse] = [ $&supply 0 0.1n 20p 20p 3.5n 4n ]
alter @Vdn_in[pulse] = [ $&supply 0 0.1n 20p 20p 0.11n 4n ]
tran 10p 464n 0 50p
let drift = v(vprop) - v(vbp)
meas tran drift_up_avg avg drift from=400n to=464n
meas tran drift_up_max max drift
meas tran drift_up_min min drift
let leak_up_mv = 1e3*drift_up_avg
let leak_peak_mv = 1e3*max(abs(drift_up_max), abs(drift_up_min))
alter @Vup_in[pulse] = [ $&supply 0 0.1n 20p 20p 0.11n 4n ]
alter @Vdn_in[pulse] = [ $&supply 0 0.1n 20p 20p 3.5n 4n ]
tran 10p 464n 0 50p
let drift = v(vprop) - v(vbp)
meas tran drift_dn_avg avg drift from=400n to=464n
meas tran drift_dn_max max drift
meas tran drift_dn_min min drift
let leak_dn_mv = 1e3*drift_dn_avg
let leak_peak_mv = max(leak_peak_mv, 1e3*max(abs(drift_dn_max), abs(drift_dn_min)))
echo "leak_up_mv = $&leak_up_mv"
echo "leak_dn_mv = $&leak_dn_mv"
echo "leak_peak_mv = $&leak_peak_mv"
rusage totaltime
.endc
.end
