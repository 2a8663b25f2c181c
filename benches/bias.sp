bias bench: start-up, filter bypass, vbp load, power-down and nring noise
* ----------------------------------------------------------------------------
* bias.sp   bias testbench with mirror loads and nring noise
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../circuits/bias.spice
.option method=trap

* ---- supplies ----------------------------------------------------------------
* The block, its control drivers and the test mirrors have their own supplies,
* so i(Vdd) is the block's current alone. The transient ramps them from 0 V.
* The ramp of Vdd is written in 50 ps pieces, because its corners are
* breakpoints that keep the time step short while the control inverters
* switch. With 100 ps steps across the ramp the solver stalled in the pd
* driver near 0.6 ns at tt and ff at 0.665 V and -40 C.
Vdd       vdd    0  PWL(0 0 50p {0.05*vdd} 100p {0.1*vdd} 150p {0.15*vdd} 200p {0.2*vdd} 250p {0.25*vdd}
+                   300p {0.3*vdd} 350p {0.35*vdd} 400p {0.4*vdd} 450p {0.45*vdd} 500p {0.5*vdd}
+                   550p {0.55*vdd} 600p {0.6*vdd} 650p {0.65*vdd} 700p {0.7*vdd} 750p {0.75*vdd}
+                   800p {0.8*vdd} 850p {0.85*vdd} 900p {0.9*vdd} 950p {0.95*vdd} 1n {vdd}) AC 1
Vdriver   vdrive 0  PWL(0 0 1n {vdd})
Vmirror   vmir   0  PWL(0 0 1n {vdd})
Vdrain    vhalf  0  DC {vdd/2}

* ---- controls through kit inverters -----------------------------------------
* Sources give the inverse of each control.
Vpdn      pdn    0  PWL(0 0 1n {vdd} 1200n {vdd} 1200.02n 0 1400n 0 1400.02n {vdd})
Vfsn      fsn    0  PWL(0 0 300n 0 300.02n {vdd} 1400n {vdd} 1400.02n 0 1700n 0 1700.02n {vdd})
Xpd       0 vdrive pdn pd         INVx1_ASAP7_75t_R
Xfs       0 vdrive fsn fast_start INVx1_ASAP7_75t_R

* ---- device under test -------------------------------------------------------
Xbias     vdd 0 pd fast_start nbias pbias nring vbp bias

* ---- port wires ---------------------------------------------------------------
Cw_pd     pd         0  {1f*wscale}
Cw_fs     fast_start 0  {1f*wscale}
Cw_nbias  nbias      0  {1f*wscale}
Cw_pbias  pbias      0  {1f*wscale}
Cw_nring  nring      0  {1f*wscale}
Cw_vbp    vbp        0  {1f*wscale}

* ---- mirror test devices and consumer loads -----------------------------------
Vnbias    dnbias vhalf  0
Nnbiasa   dnbias  nbias  xnbias  0    nmos_lvt L=20n nfin=1
Nnbiasb   xnbias  nbias  0       0    nmos_lvt L=20n nfin=1
Nnloada   vhalf   nbias  xnload  0    nmos_lvt L=20n nfin=39
Nnloadb   xnload  nbias  0       0    nmos_lvt L=20n nfin=39
Vpbias    dpbias vhalf  0
Npbiasa   dpbias  pbias  xpbias  vmir pmos_lvt L=20n nfin=1
Npbiasb   xpbias  pbias  vmir    vmir pmos_lvt L=20n nfin=1
Nploada   vhalf   pbias  xpload  vmir pmos_lvt L=20n nfin=39
Nploadb   xpload  pbias  vmir    vmir pmos_lvt L=20n nfin=39
Vnring    dnring vhalf  0
Nnringa   dnring  nring  xnring  0    nmos_lvt L=20n nfin=20
Nnringb   xnring  nring  0       0    nmos_lvt L=20n nfin=20
Nrloada   vhalf   nring  xrload  0    nmos_lvt L=20n nfin=40
Nrloadb   xrload  nring  0       0    nmos_lvt L=20n nfin=40

* ---- pump return into vbp ----------------------------------------------------
* A current source stands in for the pump and drives vbp through the
* proportional resistor and ripple capacitor.
Rprop     vbp    vprop  {5k*rscale}
Cprop     vprop  0      {0.8p*cscale}
Ipump     0      vprop  PWL(0 0 400n 0 400.1n 60u 700n 60u 700.1n -60u 1000n -60u 1000.1n 0
+                           1100n 0 1100.05n 124u 1101n 124u 1101.05n 0)

* ---- noise of the ring mirror -------------------------------------------------
* The sensed copy carries the ring mirror's current as a voltage for .noise.
* A twin device with an ideal gate gives the mirror's own noise for reference.
Hnring    inoise 0      Vnring 1
Vgideal   gideal 0      DC 0.4
Vnideal   dideal vhalf  0
Nnideala  dideal  gideal xnideal 0    nmos_lvt L=20n nfin=20
Nnidealb  xnideal gideal 0       0    nmos_lvt L=20n nfin=20
Hnideal   iideal 0      Vnideal 1

.control
set num_threads=1

* ---- transient ----------------------------------------------------------------
tran 20p 1800n 0 100p

let vsupply = v(vdd)[length(v(vdd)) - 1]
meas tran nbias_current find i(vnbias) at=395n
meas tran pbias_current find i(vpbias) at=395n
meas tran ring_current  find i(vnring) at=395n
meas tran vbp_mean      avg  v(vbp)    from=380n to=395n
meas tran supply_mean   avg  i(vdd)    from=350n to=395n
let inbias_ua = -nbias_current*1e6
let ipbias_ua = pbias_current*1e6
let iring_ua  = -ring_current*1e6
let vbp_v     = vbp_mean
let power_uw  = -supply_mean*vsupply*1e6

* start-up with fast_start high, counted from the end of the supply ramp
meas tran nring_final find v(nring) at=295n
let nring_error = abs(v(nring)/nring_final - 1) - 0.01
meas tran start_edge when nring_error=0 cross=last from=0 to=295n
let start_ns = (start_edge - 1n)*1e9
meas tran vbp_final find v(vbp) at=295n
let vbp_start_error = abs(v(vbp)/vbp_final - 1) - 0.01
meas tran vbp_start_edge when vbp_start_error=0 cross=last from=0 to=295n
let vbp_start_ns = (vbp_start_edge - 1n)*1e9

* nring step when the bypass opens
meas tran nring_run find v(nring) at=395n
let nring_step_mv = 1e3*(nring_run - nring_final)

* steady 60 uA both ways and recovery from each step to within 0.5 mV
meas tran vbp_plus  find v(vbp) at=695n
meas tran vbp_minus find v(vbp) at=995n
let shift_plus  = abs(vbp_plus - vbp_v)
let shift_minus = abs(vbp_minus - vbp_v)
let vbp_shift_mv = 1e3*shift_plus
if shift_minus > shift_plus
  let vbp_shift_mv = 1e3*shift_minus
end
let vbp_settle_ns = 0
let plus_error = abs(v(vbp) - vbp_plus) - 0.5m
meas tran plus_error_max max plus_error from=400n to=695n
if plus_error_max > 0
  meas tran plus_edge when plus_error=0 cross=last from=400n to=695n
  let vbp_settle_ns = (plus_edge - 400n)*1e9
end
let minus_error = abs(v(vbp) - vbp_minus) - 0.5m
meas tran minus_error_max max minus_error from=700n to=995n
if minus_error_max > 0
  meas tran minus_edge when minus_error=0 cross=last from=700n to=995n
  if (minus_edge - 700n)*1e9 > vbp_settle_ns
    let vbp_settle_ns = (minus_edge - 700n)*1e9
  end
end

* 1 ns pulse of 124 uA
meas tran vbp_before find v(vbp) at=1095n
meas tran vbp_peak   max  v(vbp) from=1100n to=1150n
let vbp_pulse_mv = 1e3*(vbp_peak - vbp_before)

* power-down
meas tran nbias_off  find v(nbias) at=1395n
meas tran pbias_off  find v(pbias) at=1395n
meas tran nring_off  find v(nring) at=1395n
meas tran vbp_off    find v(vbp)   at=1395n
meas tran pd_supply  avg  i(vdd)   from=1300n to=1395n
let pd_current_ua = -pd_supply*1e6

* restart after power-down, fast_start high again
meas tran nring_restart find v(nring) at=1695n
let restart_error = abs(v(nring)/nring_restart - 1) - 0.01
meas tran restart_edge when restart_error=0 cross=last from=1400n to=1695n
let restart_ns = (restart_edge - 1400n)*1e9

echo "inbias_ua = $&inbias_ua"
echo "ipbias_ua = $&ipbias_ua"
echo "iring_ua = $&iring_ua"
echo "vbp_v = $&vbp_v"
echo "vbp_shift_mv = $&vbp_shift_mv"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbp_pulse_mv = $&vbp_pulse_mv"
echo "start_ns = $&start_ns"
echo "vbp_start_ns = $&vbp_start_ns"
echo "nring_step_mv = $&nring_step_mv"
echo "restart_ns = $&restart_ns"
echo "power_uw = $&power_uw"
echo "pd_current_ua = $&pd_current_ua"
echo "nbias_pd_v = $&nbias_off"
echo "pbias_pd_v = $&pbias_off"
echo "nring_pd_v = $&nring_off"
echo "vbp_pd_v = $&vbp_off"

* ---- noise ----------------------------------------------------------------------
* Supplies at full value with pd and fast_start low. The ideal twin gets the
* bias point of nring before the noise run.
alter vdd     dc = $&vsupply
alter vdriver dc = $&vsupply
alter vmirror dc = $&vsupply
alter vpdn    dc = $&vsupply
alter vfsn    dc = $&vsupply
op
let vgate = v(nring)
let op_vbp = v(vbp)
if abs(vgate/tran1.nring_run - 1) > 0.01
  echo "Error: noise operating point of nring differs from the transient"
end
if abs(op_vbp - tran1.vbp_mean) > 5m
  echo "Error: noise operating point of vbp differs from the transient"
end
alter vgideal dc = $&vgate

* spectra in A/rtHz and V/rtHz at points 10, 30 and 40 of the grid (10 kHz, 1 MHz, 10 MHz)
noise v(inoise) vdd dec 10 1k 100meg
setplot previous
if abs(frequency[10]/10k - 1) > 1e-6
  echo "Error: noise grid does not hold 10 kHz at point 10"
end
if abs(frequency[40]/10meg - 1) > 1e-6
  echo "Error: noise grid does not hold 10 MHz at point 40"
end
let total_10k = onoise_spectrum[10]
let total_1m  = onoise_spectrum[30]
let total_10m = onoise_spectrum[40]
echo "iring_noise_10k_a = $&total_10k"
echo "iring_noise_1m_a = $&total_1m"
echo "iring_noise_10m_a = $&total_10m"
set total_10k = $&total_10k
set total_1m  = $&total_1m
set total_10m = $&total_10m

setplot const
noise v(iideal) vdd dec 10 1k 100meg
setplot previous
let own_10k = onoise_spectrum[10]
let own_1m  = onoise_spectrum[30]
let own_10m = onoise_spectrum[40]

* share of the bias alone, the mirror's own channel noise taken out
let bias_10k = sqrt($total_10k^2 - own_10k^2)
let bias_1m  = sqrt($total_1m^2 - own_1m^2)
let bias_10m = sqrt($total_10m^2 - own_10m^2)
echo "iring_bias_noise_10k_a = $&bias_10k"
echo "iring_bias_noise_1m_a = $&bias_1m"
echo "iring_bias_noise_10m_a = $&bias_10m"

setplot const
noise v(vbp) vdd dec 10 1k 100meg
setplot previous
let vbp_1m  = onoise_spectrum[30]
let vbp_10m = onoise_spectrum[40]

echo "vbp_noise_1m_v = $&vbp_1m"
echo "vbp_noise_10m_v = $&vbp_10m"
.endc

.end
