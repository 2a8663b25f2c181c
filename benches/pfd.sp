pfd bench: pulse widths, reset width and delays with the real pump as load
* ----------------------------------------------------------------------------
* pfd.sp   detector timing at 250 MHz into the pump
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../circuits/pfd.spice
.include ../circuits/cp.spice
.option method=trap
* KLU is left out on purpose. With the pump as load it needs some 30 Newton
* steps a time point and the run does not finish, while the default solver
* finds the operating point and runs at 1 ps steps. The shunt keeps the pump's
* off self-cascode mid nodes, set by leakage alone, solvable at ff cold, and
* abstol at 100 pA lets the ss run finish (it stalled on sub-pA residuals).
.option rshunt=1e10 abstol=1e-10

.param period=4n skew=20p edge=20p

Vdd       vdd     0       {vdd}
Vlock     vdd     vddlock 0
Vlockcp   vdd     vddlockcp 0

* ---- reference and feedback edges ------------------------------------------------
* The sources fall at the edge time, so the kit inverters give rising edges.
Vrefsrc   refsrc  0       pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfb0src   fb0src  0       pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vfbssrc   fbssrc  0       pulse({vdd} 0 {1n+skew} {edge} {edge} {period/2-edge} {period})
Xreflock  0 vdd   refsrc  refl    INVx1_ASAP7_75t_R
Xfblock   0 vdd   fb0src  fbl     INVx1_ASAP7_75t_R
Xrefskew  0 vdd   refsrc  refs    INVx1_ASAP7_75t_R
Xfbskew   0 vdd   fbssrc  fbs     INVx1_ASAP7_75t_R
Cl_refl   refl    0 {1f*wscale}
Cl_fbl    fbl     0 {1f*wscale}
Cl_refs   refs    0 {1f*wscale}
Cl_fbs    fbs     0 {1f*wscale}

* ---- detector at zero skew (lock) --------------------------------------------------------
* The pin currents of this detector give its input capacitance.
Vmref     refl    refpin  0
Vmfb      fbl     fbpin   0
Xpfdlock  vddlock 0 refpin fbpin upl upbl dnl dnbl pfd

* ---- detector with ref leading by skew ------------------------------------------------
Xpfdskew  vdd 0 refs fbs ups upbs dns dnbs pfd

* ---- bias stand-in ------------------------------------------------------------------
* Diodes at the shared 10 uA unit, each a stack of two 20 nm gates as the bias's
* interface devices.
Inbias    vdd     nbias   10u
Nnbiasa   nbias   nbias   nbiasx  0     nmos_lvt   L=20n nfin=1
Nnbiasb   nbiasx  nbias   0       0     nmos_lvt   L=20n nfin=1
Ipbias    pbias   0       10u
Npbiasa   pbias   pbias   pbiasx  vdd   pmos_lvt   L=20n nfin=1
Npbiasb   pbiasx  pbias   vdd     vdd   pmos_lvt   L=20n nfin=1
Vvbp      vbpsrc  0       {vdd/2}
Rvbp      vbpsrc  vbp     {100*rscale}
Cl_nbias  nbias   0 {1f*wscale}
Cl_pbias  pbias   0 {1f*wscale}
Cl_vbp    vbp     0 {1f*wscale}

* ---- pump controls, code 10 ---------------------------------------------------------------
Vhigh_in  high_in 0       0
Vlow_in   low_in  0       {vdd}
Xen       0 vdd   high_in en      INVx1_ASAP7_75t_R
Xfu       0 vdd   low_in  fup     INVx1_ASAP7_75t_R
Xfd       0 vdd   low_in  fdn     INVx1_ASAP7_75t_R
Xc4       0 vdd   low_in  icp4    INVx1_ASAP7_75t_R
Xc3       0 vdd   high_in icp3    INVx1_ASAP7_75t_R
Xc2       0 vdd   low_in  icp2    INVx1_ASAP7_75t_R
Xc1       0 vdd   high_in icp1    INVx1_ASAP7_75t_R
Xc0       0 vdd   low_in  icp0    INVx1_ASAP7_75t_R
Cl_en     en      0 {1f*wscale}
Cl_fup    fup     0 {1f*wscale}
Cl_fdn    fdn     0 {1f*wscale}
Cl_icp4   icp4    0 {1f*wscale}
Cl_icp3   icp3    0 {1f*wscale}
Cl_icp2   icp2    0 {1f*wscale}
Cl_icp1   icp1    0 {1f*wscale}
Cl_icp0   icp0    0 {1f*wscale}

* ---- pumps as load ----------------------------------------------------------------------
* The locked pump's vprop is held at vbp, so the hold source carries its net charge.
Xcplock   vddlockcp 0 upl upbl dnl dnbl fup fdn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vpropl cp
Vhold     vpropl  vbp     0
Xcpskew   vdd 0 ups upbs dns dnbs fup fdn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprops cp
Cl_upl    upl     0 {1f*wscale}
Cl_upbl   upbl    0 {1f*wscale}
Cl_dnl    dnl     0 {1f*wscale}
Cl_dnbl   dnbl    0 {1f*wscale}
Cl_ups    ups     0 {1f*wscale}
Cl_upbs   upbs    0 {1f*wscale}
Cl_dns    dns     0 {1f*wscale}
Cl_dnbs   dnbs    0 {1f*wscale}
Cl_vpropl vpropl  0 {1f*wscale}
Cl_vprops vprops  0 {1f*wscale}

.csparam supply={vdd}
.csparam period={period}
.csparam skew={skew}

.control
tran 1p 9.1n 0 1p
let half = supply/2
* second reference edge, after one cycle that clears the start-up state
let t0 = 1n + period - 0.2n
let t1 = t0 + period

* ---- zero skew ----
meas tran tur when v(upl)=$&half rise=1 td=$&t0
meas tran tuf when v(upl)=$&half fall=1 td=$&t0
meas tran tdr when v(dnl)=$&half rise=1 td=$&t0
meas tran tdf when v(dnl)=$&half fall=1 td=$&t0
meas tran tubf when v(upbl)=$&half fall=1 td=$&t0
meas tran tdbf when v(dnbl)=$&half fall=1 td=$&t0
meas tran tref when v(refpin)=$&half rise=1 td=$&t0
meas tran tfb when v(fbpin)=$&half rise=1 td=$&t0
meas tran qnet integ i(Vhold) from=$&t0 to=$&t1
meas tran ipfd avg i(Vlock) from=$&t0 to=$&t1
meas tran icp avg i(Vlockcp) from=$&t0 to=$&t1
let tcap0 = tref - 0.1n
let tcap1 = tref + 0.2n
meas tran qref integ i(Vmref) from=$&tcap0 to=$&tcap1
let tcap0 = tfb - 0.1n
let tcap1 = tfb + 0.2n
meas tran qfb integ i(Vmfb) from=$&tcap0 to=$&tcap1

* ---- ref leading by skew ----
meas tran tsur when v(ups)=$&half rise=1 td=$&t0
meas tran tsuf when v(ups)=$&half fall=1 td=$&t0
meas tran tsdr when v(dns)=$&half rise=1 td=$&t0
meas tran tsdf when v(dns)=$&half fall=1 td=$&t0

let reset_width_ps = 1e12*(tuf - tur)
let dn_lock_width_ps = 1e12*(tdf - tdr)
let ref_to_up_ps = 1e12*(tur - tref)
let fb_to_dn_ps = 1e12*(tdr - tfb)
let up_cross_ps = 1e12*(tubf - tur)
let dn_cross_ps = 1e12*(tdbf - tdr)
let up_width_ps = 1e12*(tsuf - tsur)
let dn_width_ps = 1e12*(tsdf - tsdr)
let width_gain = (up_width_ps - dn_width_ps)/(1e12*skew)
let qnet_fc = 1e15*qnet
let ref_cin_ff = 1e15*qref/supply
let fb_cin_ff = 1e15*qfb/supply
let pfd_power_uw = 1e6*supply*ipfd
let cp_power_uw = 1e6*supply*icp
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "width_gain = $&width_gain"
echo "reset_width_ps = $&reset_width_ps"
echo "dn_lock_width_ps = $&dn_lock_width_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "fb_to_dn_ps = $&fb_to_dn_ps"
echo "up_cross_ps = $&up_cross_ps"
echo "dn_cross_ps = $&dn_cross_ps"
echo "qnet_fc = $&qnet_fc"
echo "ref_cin_ff = $&ref_cin_ff"
echo "fb_cin_ff = $&fb_cin_ff"
echo "pfd_power_uw = $&pfd_power_uw"
echo "cp_power_uw = $&cp_power_uw"
.endc
.end
