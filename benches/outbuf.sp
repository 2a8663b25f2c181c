outbuf testbench: 4 GHz ring-like clock into 150 fF with enable toggles
* ----------------------------------------------------------------------------
* outbuf.sp   spine driver, enable edges and duty at 4 GHz
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../circuits/outbuf.spice
.include ../circuits/div2.spice

* trim takes out the kit driver's own skew, so in has a 50 % duty at tt
.param fclk=4g edge=20p trim=2.1p

* ---- supplies, the buffer alone on vdd ------------------------------------------
* Both supplies rise from 0 V with the clock already running and en low, as at a
* power-up with the ring started, so out must stay idle until en rises. The dc values
* are the stopped ring with en low, for the operating point after the transient.
.param tpower=0.3n
Vdd    vdd   0  dc {vdd} pwl(0 0 {tpower} {vdd})
Vaux   vaux  0  dc {vdd} pwl(0 0 {tpower} {vdd})

* ---- ring-like clock, div2 as the other load on the node --------------------------
Vclk   src   0  dc {vdd} pulse(0 {vdd} 20p {edge} {edge} {0.5/fclk-edge-trim} {1/fclk})
Xdrv   0 vaux src osc  INVx1_ASAP7_75t_R
Cw_osc osc   0  {1f*wscale}
Vsin   osc   in    0
Xdiv2  vaux  0  osc q qb  div2
Cw_q   q     0  {1f*wscale}
Cw_qb  qb    0  {1f*wscale}

* ---- enable from the logic, edges at unrelated phases ---------------------------------
* en rises at 1 ns with the self-bias pulled to vss since the power-up, falls at an
* unrelated phase, rises again after too short a low for the clear, and its last fall
* lands where the first synchroniser flop samples.
Ven    ensrc 0  dc {vdd} pwl(0 {vdd} 1.0n {vdd} 1.015n 0 7.35n 0 7.365n {vdd}
+                   8.9n {vdd} 8.915n 0 13.411n 0 13.426n {vdd})
Xen    0 vaux ensrc en  INVx1_ASAP7_75t_R
Cw_en  en    0  {1f*wscale}

* ---- device under test into the spine ---------------------------------------------
Xbuf   vdd 0 en in out  outbuf
Cw_out out   0  {1f*wscale}
Cspine out   0  150f

.option method=trap klu rshunt=1e9
.tran 1p 19n

.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]

* steady enabled window, six cycles
meas tran tin   when v(in)=$&vh  rise=1 td=5.3n
meas tran tr1   when v(out)=$&vh rise=1 td=5.3n
meas tran tf1   when v(out)=$&vh fall=1 td=$&tr1
meas tran tr7   when v(out)=$&vh rise=7 td=5.3n
meas tran tf7   when v(out)=$&vh fall=6 td=$&tr1
let duty_pct = 100*(tf7-tr1-5*(tr7-tr1)/6)/((tr7-tr1)/6)
let delay_ps = 1e12*(tr1-tin)
meas tran tinf  when v(in)=$&vh  fall=1 td=$&tin
meas tran tin7  when v(in)=$&vh  rise=7 td=5.3n
let in_duty_pct = 100*(tinf-tin)/((tin7-tin)/6)
let fall_delay_ps = 1e12*(tf1-tinf)
let vlo = 0.4*vh
let vhi = 1.6*vh
meas tran te1 when v(out)=$&vlo rise=1 td=5.3n
meas tran te2 when v(out)=$&vhi rise=1 td=5.3n
let rise_ps = 1e12*(te2-te1)
meas tran iavg  avg i(vdd) from=$&tr1 to=$&tr7
let power_uw = -2e6*iavg*vh

* input capacitance from the charge through the pin
let iin = abs(i(vsin))
meas tran qin   integ iin from=$&tr1 to=$&tr7
let cin_ff = 1e15*qin/(2*6*2*vh)

* every pulse on out, first and last included
let above = v(out) gt vh
let n = length(above)
let steps = above[1,n-1] - above[0,n-2]
let nrise = floor(mean(steps gt 0)*(n-1) + 0.5)
let nfall = floor(mean(steps lt 0)*(n-1) + 0.5)
let k = 1
let min_high = 1
let min_low = 1
while k le nrise
  meas tran trk when v(out)=$&vh rise=$&k
  meas tran tfk when v(out)=$&vh fall=1 td=$&trk
  let min_high = min(min_high, tfk - trk)
  if k lt nrise
    meas tran trn when v(out)=$&vh rise=1 td=$&tfk
    let min_low = min(min_low, trn - tfk)
  end
  let k = k + 1
end
let min_pulse_ps = 1e12*min(min_high, min_low)

* idle spine, no pulse below the threshold either, the power-up included
meas tran idle1 max v(out) from=0 to=2.2n
meas tran idle2 max v(out) from=8.3n to=10.0n
meas tran idle3 max v(out) from=14.3n to=19n
let idle_max_mv = 1e3*max(idle1, max(idle2, idle3))
let power_up_max_mv = 1e3*idle1

* clear of the synchroniser after the last fall of en, long after the gate has closed
meas tran tenf  when v(en)=$&vh fall=1 td=13.0n
meas tran tclr  when v(xbuf.clrn)=$&vh fall=1 td=$&tenf
let clear_ns = 1e9*(tclr-tenf)

* enable latency, en to the first pulse with the self-bias starting from vss
meas tran tenr  when v(en)=$&vh rise=1
meas tran tout1 when v(out)=$&vh rise=1
let enable_ns = 1e9*(tout1-tenr)

echo "duty_pct = $&duty_pct"
echo "min_pulse_ps = $&min_pulse_ps"
echo "pulses = $&nrise"
echo "falls = $&nfall"
echo "idle_max_mv = $&idle_max_mv"
echo "power_up_max_mv = $&power_up_max_mv"
echo "power_uw = $&power_uw"
echo "clear_ns = $&clear_ns"
echo "enable_ns = $&enable_ns"
echo "delay_ps = $&delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "in_duty_pct = $&in_duty_pct"
echo "rise_ps = $&rise_ps"
echo "cin_ff = $&cin_ff"

* supply with en low and the ring stopped
op
let idle_ua = -1e6*i(vdd)
echo "idle_ua = $&idle_ua"
rusage totaltime
.endc
.end
