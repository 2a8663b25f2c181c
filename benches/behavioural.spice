* ----------------------------------------------------------------------------
* behavioural.spice   fitted stand-ins of the analog blocks
* ----------------------------------------------------------------------------
* Every stand-in keeps the name and ports of its block, so a deck that includes
* it ahead of the circuits runs the stand-in (ngspice keeps the first definition
* of a subcircuit). The fit_* values come from a generated file of
* benches/behavioural_fit.py, which also cuts the named blocks out of this file.

* ----------------------------------------------------------------------------
* Shared models
* ----------------------------------------------------------------------------
* Analog stand-ins read a logic input as its level over vdd, which is exact at
* the rails and linear through an edge. A comparison in a B-source is a step
* that Newton meets at every edge, and even a tanh step costs a derivative tree
* in every Newton iteration.
.model beh_adc     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac     dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
* The oscillator stand-ins carry phase, not edges: the ring's node osc (and div2's
* outputs) hold the ring's excess phase over the nominal 4.0 GHz in ring cycles, one
* volt a cycle, and the counter's stand-in makes fb from the nominal plus excess
* phase divided by N. No 4 GHz edge exists in a deck with these stand-ins.
.param beh_f_nominal = 4e9
* fb's edge from 10 to 90 % at the counter's stand-in
.param beh_fb_edge = 10p
.model beh_one     d_pullup
.model beh_dff     d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_inv     d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_and     d_and(rise_delay=1e-12 fall_delay=1e-12)
.model beh_or      d_or(rise_delay=1e-12 fall_delay=1e-12)

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* Each mirror gate is the Thevenin equivalent of its reference diode (10 uA on
* one fin, 200 uA on twenty for nring), so transistor neighbours see their
* mirror voltages without the cost of a BSIM-CMG device in every Newton step.
.subckt bias vdd vss pd fast_start nbias pbias nring vbp
Bnbias  nbias_s vss  V = (1 - v(pd,vss)/{vdd})*{fit_vnbias}
Rnbias  nbias_s nbias    {fit_rnbias}           $ 1/gm of the reference diode
Bpbias  pbias_s vss  V = v(vdd,vss) - (1 - v(pd,vss)/{vdd})*{fit_vsg_pbias}
Rpbias  pbias_s pbias    {fit_rpbias}           $ 1/gm of the reference diode
Bnring  nring_s vss  V = (1 - v(pd,vss)/{vdd})*{fit_vnring}
Rnring  nring_s nring    {fit_rnring}           $ 1/gm of the reference diode
Bvbp    vbp_s   vss  V = (1 - v(pd,vss)/{vdd})*{fit_vbp}
Rvbp    vbp_s   vbp      {100*rscale}           $ output of the vbp buffer
.ends bias

* ----------------------------------------------------------------------------
* pfd
* ----------------------------------------------------------------------------
* The reset gate's 30 ps rise delay stands for the delayed reset of the flip-flops.
.subckt pfd vdd vss ref fb up upb dn dnb
Ain     [ref fb] [ref_d fb_d] beh_adc
Aone    one_d beh_one
Aup     one_d ref_d null clear up_d upb_d beh_dff
Adn     one_d fb_d  null clear dn_d dnb_d beh_dff
Aclear  [up_d dn_d] clear pfd_reset
Aout    [up_d upb_d dn_d dnb_d] [up upb dn dnb] beh_dac
.model pfd_reset d_and(rise_delay=30p fall_delay=1e-12)
.ends pfd

* ----------------------------------------------------------------------------
* cp
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb force_up force_dn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprop
Bcode   code    vss  V = (16*v(icp4,vss) + 8*v(icp3,vss) + 4*v(icp2,vss) + 2*v(icp1,vss) + v(icp0,vss))/{vdd}
Bsteer  steer   vss  V = v(en,vss)/{vdd}
+                      * ( (1 - (1 - v(up,vss)/{vdd})*(1 - v(force_up,vss)/{vdd}))
+                        - (1 - (1 - v(dn,vss)/{vdd})*(1 - v(force_dn,vss)/{vdd})) )
Bpump   vss     vprop I = v(steer)*v(code)*{fit_icp_unit}
Rprop   vprop   vbp      {5k*rscale}            $ proportional resistor of the loop
Cprop   vprop   vss      {0.8p*cscale}          $ ripple pole near 40 MHz
.ends cp

* ----------------------------------------------------------------------------
* bbpd
* ----------------------------------------------------------------------------
* The samplers answer 100 ps after the reference edge, so the logic, which reads
* them on the same edge, never races them.
.subckt bbpd vdd vss ref fb dn early pfd_early
Ain     [ref fb dn] [ref_d fb_d dn_d] beh_adc
Aearly  fb_d ref_d null null early_d early_n bbpd_sampler
Apfd    dn_d ref_d null null pfd_d   pfd_n   bbpd_sampler
Aout    [early_d pfd_d] [early pfd_early] beh_dac
.model bbpd_sampler d_dff(clk_delay=100p set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends bbpd

* ----------------------------------------------------------------------------
* idac
* ----------------------------------------------------------------------------
* The fine units count one LSB each, so the stand-in follows the nominal value.
.subckt idac vdd vss nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iout
Bcode   code    vss  V = (1024*v(code10,vss) + 512*v(code9,vss) + 256*v(code8,vss) + 128*v(code7,vss)
+                         + 64*v(code6,vss) + 32*v(code5,vss) + 16*v(code4,vss) + 8*v(code3,vss)
+                         + 4*v(code2,vss) + 2*v(code1,vss) + v(code0,vss)
+                         + v(fine7,vss) + v(fine6,vss) + v(fine5,vss) + v(fine4,vss)
+                         + v(fine3,vss) + v(fine2,vss) + v(fine1,vss) + v(fine0,vss))/{vdd}
Bsink   iout    vss  I = {fit_idac_c0} + v(code)/2047*({fit_idac_c2047} - {fit_idac_c0})
.ends idac

* ----------------------------------------------------------------------------
* ring
* ----------------------------------------------------------------------------
* The summing node is held at the PMOS diode's drop below vdd, and the current
* that the DAC draws from it moves the frequency along the fitted line of the
* band. vprop moves it by Kp through the ring's measured pole. The control node
* ctl is in GHz. Only the excess frequency, ctl less 4.0 GHz, is integrated, so
* the phase node stays within a few cycles and its accuracy is set by vntol
* (1 uV, 0.25 fs), not by reltol on a phase of thousands of cycles. XSPICE's
* d_osc, which read ctl once a half period, is not used.
.subckt ring vdd vss pd nring band3 band2 band1 band0 idac vprop osc
Vsum    vdd     idac     {fit_vsum_drop}
Bband   band    vss  V = (8*v(band3,vss) + 4*v(band2,vss) + 2*v(band1,vss) + v(band0,vss))/{vdd}
Blow    low     vss  V = pwl(v(band), 0, {fit_f_c0_b0}, 1, {fit_f_c0_b1}, 2, {fit_f_c0_b2}, 3, {fit_f_c0_b3},
+                            4, {fit_f_c0_b4}, 5, {fit_f_c0_b5}, 6, {fit_f_c0_b6}, 7, {fit_f_c0_b7},
+                            8, {fit_f_c0_b8}, 9, {fit_f_c0_b9}, 10, {fit_f_c0_b10}, 11, {fit_f_c0_b11},
+                            12, {fit_f_c0_b12}, 13, {fit_f_c0_b13}, 14, {fit_f_c0_b14}, 15, {fit_f_c0_b15})
Bhigh   high    vss  V = pwl(v(band), 0, {fit_f_c2047_b0}, 1, {fit_f_c2047_b1}, 2, {fit_f_c2047_b2},
+                            3, {fit_f_c2047_b3}, 4, {fit_f_c2047_b4}, 5, {fit_f_c2047_b5}, 6, {fit_f_c2047_b6},
+                            7, {fit_f_c2047_b7}, 8, {fit_f_c2047_b8}, 9, {fit_f_c2047_b9}, 10, {fit_f_c2047_b10},
+                            11, {fit_f_c2047_b11}, 12, {fit_f_c2047_b12}, 13, {fit_f_c2047_b13},
+                            14, {fit_f_c2047_b14}, 15, {fit_f_c2047_b15})
Bkp     kpin    vss  V = {fit_kp}*(v(vprop,vss) - {fit_vbp})
Rkp     kpin    kp       1k                     $ with Ckp, the ring's pole on the proportional path
Ckp     kp      vss      {1/(6.283185307179586*1e3*fit_kp_pole)}
Bctl    ctl     vss  V = max(0.001, (1 - v(pd,vss)/{vdd})
+                      * ( v(low) + (v(high) - v(low))*(i(Vsum) - {fit_idac_c0})/({fit_idac_c2047} - {fit_idac_c0})
+                        + v(kp) ))
* 1 mA a GHz of excess into 1 pF: one volt a ring cycle
Bexcess vss     phase I = (v(ctl) - {beh_f_nominal/1e9})*1e-3
Cphase  phase   vss      1p
Bosc    osc     vss  V = v(phase)
.ends ring

* ----------------------------------------------------------------------------
* div2
* ----------------------------------------------------------------------------
* clk carries the ring stand-in's excess phase, which the counter's stand-in
* divides by the whole N, so div2 passes it on.
.subckt div2 vdd vss clk q qb
Bq      q       vss  V = v(clk,vss)
Bqb     qb      vss  V = v(clk,vss)
.ends div2

* ----------------------------------------------------------------------------
* divcnt
* ----------------------------------------------------------------------------
* clk carries the ring's excess phase in ring cycles. With m[2:0] = M - 1 and
* N = 2M, u = (4.0 GHz * time + phase)/N counts fb periods; fb rises where u passes
* a whole number and is high for floor(M/2) of div2's M cycles, the counter's duty.
* The edge is a tanh of the time to the crossing, 10 to 90 % in beh_fb_edge. It is
* scaled by the ring's rate, since an edge that followed u would be 10 % faster
* within a 0.4 GHz kick, and INVx1's delay would move with it by 0.24 ps.
* A change of M moves u at once, so these stand-ins serve runs at one modulus.
.subckt divcnt vdd vss clk m2 m1 m0 fb
Bmod    mod     vss  V = max(4, min(8, 1 + (4*v(m2,vss) + 2*v(m1,vss) + v(m0,vss))/{vdd}))
Bduty   duty    vss  V = pwl(v(mod), 4, 0.5, 5, 0.4, 6, 0.5, 7, 0.428571428571, 8, 0.5)
Brate   rate    vss  V = {beh_f_nominal}/({beh_f_nominal} + ddt(v(clk,vss)))
Bfbq    fb_q    vss  V = {vdd}/2*(1 + tanh(v(rate)*2.197/({beh_fb_edge}*6.283185307179586*sin(3.141592653589793*v(duty))
+                                        *{beh_f_nominal}/(2*v(mod)))
+                      * (cos(6.283185307179586*(({beh_f_nominal}*time + v(clk,vss))/(2*v(mod)) - v(duty)/2))
+                         - cos(3.141592653589793*v(duty)))))
* The output stage stays on kit cells (an INVx1 for the retiming flip-flop's QN,
* then divcnt's NAND2), so the detectors see the chip's own fb edge.
Xfbff   vss vdd fb_q pn INVx1_ASAP7_75t_R
Xfbout  vss vdd pn vdd fb NAND2x1_ASAP7_75t_R
Cw_fb_q fb_q    vss      {0.15f*wscale}         $ local wire estimate
Cw_pn   pn      vss      {0.15f*wscale}         $ local wire estimate
.ends divcnt

* ----------------------------------------------------------------------------
* outbuf
* ----------------------------------------------------------------------------
* With the ring's stand-in carrying phase there is no clock to buffer, so clk_out
* is held low; a run with these stand-ins reads the loop at fb.
.subckt outbuf vdd vss en in out
Rhold   out     vss      1k
.ends outbuf

* ----------------------------------------------------------------------------
* Kit cells of the top level and the loop bench
* ----------------------------------------------------------------------------
* Linear followers behind an RC, used only when no block left on transistors
* instantiates the cell. Their inputs come from logic with clean levels.
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
Edrive  drive   VSS  A   VSS  1
Rdrive  drive   Y        {1k*rscale}            $ 5 ps with the inner load
Cdrive  Y       VSS      {5f*cscale}            $ inner load
.ends BUFx2_ASAP7_75t_R

.subckt BUFx4_ASAP7_75t_R VSS VDD A Y
Edrive  drive   VSS  A   VSS  1
Rdrive  drive   Y        {500*rscale}           $ 5 ps with the inner load
Cdrive  Y       VSS      {10f*cscale}           $ inner load
.ends BUFx4_ASAP7_75t_R

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
Edrive  drive   VDD  A   VSS  -1
Rdrive  drive   Y        {1k*rscale}            $ 5 ps with the inner load
Cdrive  Y       VSS      {5f*cscale}            $ inner load
.ends INVx2_ASAP7_75t_R

.subckt INVx4_ASAP7_75t_R VSS VDD A Y
Edrive  drive   VDD  A   VSS  -1
Rdrive  drive   Y        {500*rscale}           $ 5 ps with the inner load
Cdrive  Y       VSS      {10f*cscale}           $ inner load
.ends INVx4_ASAP7_75t_R
