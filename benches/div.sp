div testbench: TSPC divide-by-2 and divide-by-M counter on a ring-like clock
* ----------------------------------------------------------------------------
* div.sp   dividers, every modulus, modulus change and top speed
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../circuits/div2.spice
.include ../circuits/divcnt.spice
.include ../circuits/outbuf.spice

* ---- clock and modulus schedule, times in ring cycles ---------------------------
* M runs 5, 8, 6, 4, 7. The changes fall at fractional cycles, unrelated to the count.
.param fclk=4g edge=20p
.param tcyc={1/fclk} t1={40.3*tcyc} t2={84.7*tcyc} t3={130.9*tcyc} t4={165.5*tcyc}
.param ramp=15p

* ---- supplies, the dividers alone on vdd -------------------------------------------
Vdd    vdd   0  {vdd}
Vaux   vaux  0  {vdd}

* ---- ring-like clock ---------------------------------------------------------------
Vclk   src   0  pulse(0 {vdd} 20p {edge} {edge} {0.5/fclk-edge} {1/fclk})
Xdrv   0 vaux src osc  INVx1_ASAP7_75t_R
Cw_osc osc   0  {1f*wscale}
Vsclk  osc   clk   0

* ---- spine driver as the other load on the ring node -----------------------------
Xeni   0 vaux 0 enb  INVx1_ASAP7_75t_R
Cw_enb enb   0  {1f*wscale}
Xbuf   vaux 0 enb osc spine  outbuf
Cw_sp  spine 0  {1f*wscale}
Cspine spine 0  150f

* ---- dividers ----------------------------------------------------------------------
Xdiv2  vdd 0 clk q qb  div2
Cw_q   q     0  {1f*wscale}
Cw_qb  qb    0  {1f*wscale}
Xcnt   vdd 0 q m2 m1 m0 fb  divcnt
Cw_fb  fb    0  {1f*wscale}

* ---- fb load, PFD and frequency counter clock pins, 1 fF for the BBPD ------------
Xfb1   0 vaux fb 0 fbq1  DFFHQNx1_ASAP7_75t_R
Xfb2   0 vaux fb 0 fbq2  DFFHQNx1_ASAP7_75t_R
Cbbpd  fb    0  1f

* ---- modulus bits from the logic, m = 4 7 5 3 6 --------------------------------------
Vms2   ms2   0  pwl(0 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
Vms1   ms1   0  pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd} {t3} {vdd} {t3+ramp} 0)
Vms0   ms0   0  pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t4} 0 {t4+ramp} {vdd})
Xm2    0 vaux ms2 m2  INVx1_ASAP7_75t_R
Xm1    0 vaux ms1 m1  INVx1_ASAP7_75t_R
Xm0    0 vaux ms0 m0  INVx1_ASAP7_75t_R
Cw_m2  m2    0  {1f*wscale}
Cw_m1  m1    0  {1f*wscale}
Cw_m0  m0    0  {1f*wscale}

* The runs start from zero node voltages (uic), like a power-up. The operating point of
* the kit flops with the TSPC nodes needs gmin stepping and costs as much as 10 ns of run.
* Steps of 4 ps abort at ff with a time step too small (12 to 25 ns into the 4 GHz run),
* in whichever gate the clock edge meets first, and 5 ps at tt in the 0.8 GHz run, so
* every run steps by 2 ps, which is also 50 steps a cycle at 10 GHz.
.option method=trap klu

.control
* ================= every modulus at 4 GHz, with the schedule's changes ==================
let fc = 4e9
let tstop = 204/fc
save fb q vdd vdd#branch vsclk#branch
tran 2p $&tstop uic
let vh = 0.5*v(vdd)[0]

let tseg = vector(5)
let tseg[0] = 0
let tseg[1] = 40.3/fc
let tseg[2] = 84.7/fc
let tseg[3] = 130.9/fc
let tseg[4] = 165.5/fc
let mseg = vector(5)
let mseg[0] = 5
let mseg[1] = 8
let mseg[2] = 6
let mseg[3] = 4
let mseg[4] = 7
let tend = vector(5)
let tend[0] = tseg[1]
let tend[1] = tseg[2]
let tend[2] = tseg[3]
let tend[3] = tseg[4]
let tend[4] = tstop

* second full period after each change, which always runs at the new modulus
let s = 0
while s lt 5
  let ts = tseg[s]
  let mm = mseg[s]
  meas tran ta when v(fb)=$&vh rise=2 td=$&ts
  meas tran tb when v(fb)=$&vh rise=3 td=$&ts
  meas tran tf when v(fb)=$&vh fall=1 td=$&ta
  if tb gt tend[s]
    echo "Error: the M = $&mm period ran past its segment"
  end
  let fghz = 1e-9/(tb-ta)
  let duty = 100*(tf-ta)/(tb-ta)
  echo "fb_ghz_m$&mm = $&fghz"
  echo "fb_duty_pct_m$&mm = $&duty"
  if mm eq 8
    meas tran idd avg i(vdd) from=$&ta to=$&tb
    let power_uw = -1e6*idd*v(vdd)[0]
    let iclk = abs(i(vsclk))
    meas tran qclk integ iclk from=$&ta to=$&tb
    let cin_ff = 1e15*qclk/(2*16*v(vdd)[0])
  end
  let s = s + 1
end
echo "power_uw = $&power_uw"
echo "cin_clk_ff = $&cin_ff"

* ring cycles between fb rising edges over the whole run
let above = v(fb) gt vh
let n = length(above)
let steps = above[1,n-1] - above[0,n-2]
let nrise = floor(mean(steps gt 0)*(n-1) + 0.5)
let k = 1
meas tran tlast when v(fb)=$&vh rise=1
while k lt nrise
  let kn = k + 1
  meas tran tnext when v(fb)=$&vh rise=$&kn
  let cycles = (tnext - tlast)*fc
  let at_ns = tlast*1e9
  echo "fb_cycles_$&k = $&cycles"
  echo "fb_rise_ns_$&k = $&at_ns"
  let tlast = tnext
  let k = k + 1
end
let tchange_ns = 1e9*tseg[2]
echo "m_change_8_to_6_ns = $&tchange_ns"

* ================= top speed at M = 5 ============================================
* The speeds are the highest ring frequency of ss, tt and ff with 10 % margin. A speed
* counts only when every lower one also divided right, and after a failure the higher
* speeds are not run, to save time. Vectors live in their own plot, so the running
* result is kept in shell variables, and every vector is made after the run that uses it.
set fmax = 0
set allok = 1
foreach fg 5e9 7e9 9.3e9
  let fc = $fg
  if $allok eq 1
    alterparam fclk=$fg
    reset
    let tstop = 44/fc
    save fb q vdd
    tran 2p $&tstop uic
    let fm = fc/1e6
    let fg_ghz = fc/1e9
    let vh = 0.5*v(vdd)[0]
    let above = v(fb) gt vh
    let n = length(above)
    let steps = above[1,n-1] - above[0,n-2]
    let nfb = floor(mean(steps gt 0)*(n-1) + 0.5)
    let aq = v(q) gt vh
    let stepq = aq[1,n-1] - aq[0,n-2]
    let nq = floor(mean(stepq gt 0)*(n-1) + 0.5)
    let ok = 0
    if (nfb ge 3) and (nq ge 12)
      meas tran qa when v(q)=$&vh rise=4
      meas tran qb when v(q)=$&vh rise=12
      meas tran ta when v(fb)=$&vh rise=2
      meas tran tb when v(fb)=$&vh rise=3
      meas tran tf when v(fb)=$&vh fall=1 td=$&ta
      let q_cycles = (qb - qa)*fc/8
      let fb_cycles = (tb - ta)*fc
      let duty = 100*(tf-ta)/(tb-ta)
      echo "fb_duty_pct_$&fm = $&duty"
      if (abs(q_cycles - 2) lt 0.01) and (abs(fb_cycles - 10) lt 0.05) and (abs(duty - 50) lt 5)
        let ok = 1
      end
    end
    echo "div_ok_$&fm = $&ok"
    if ok eq 1
      set fmax = $&fg_ghz
    else
      set allok = 0
    end
  else
    let fm = fc/1e6
    echo "top speed $&fm MHz not run, a lower speed failed"
  end
end
echo "fmax_ok_ghz = $fmax"

* ================= slow end, below the ring's lowest frequency ========================
* div2 holds charge on dynamic nodes, which leak longest at the slow end, so both
* dividers are checked at 0.8 GHz with M = 5.
let fc = 0.8e9
alterparam fclk=0.8e9
reset
let tstop = 32/fc
save fb q vdd
tran 2p $&tstop uic
let vh = 0.5*v(vdd)[0]
meas tran qa when v(q)=$&vh rise=2
meas tran qb when v(q)=$&vh rise=6
meas tran qf when v(q)=$&vh fall=1 td=$&qa
let q_cycles = (qb - qa)*fc/4
let q_duty = 100*(qf - qa)/((qb - qa)/4)
meas tran ta when v(fb)=$&vh rise=2
meas tran tb when v(fb)=$&vh rise=3
meas tran tf when v(fb)=$&vh fall=1 td=$&ta
let fb_cycles = (tb - ta)*fc
let duty = 100*(tf-ta)/(tb-ta)
let ok = (abs(q_cycles - 2) lt 0.01) and (abs(q_duty - 50) lt 5)
let okc = (abs(fb_cycles - 10) lt 0.05) and (abs(duty - 50) lt 5)
echo "div2_ok_800 = $&ok"
echo "div2_duty_pct_800 = $&q_duty"
echo "divcnt_ok_800 = $&okc"
echo "fb_duty_pct_800 = $&duty"
rusage totaltime
.endc
.end
