ring step bench: frequency response of the ring to a vprop step at the lock code
* ----------------------------------------------------------------------------
* ring_step.sp   vprop step response of the ring at the lock code
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1

* band and code of the 4.0 GHz lock at tt, step size and time
.param band=10 code=1385
.param step=0.02 tstep=48n

.include ../circuits/bias.spice
.include ../circuits/idac.spice
.include ../circuits/ring.spice
.include ../circuits/div2.spice
.include ../circuits/outbuf.spice

* klu, because the flip-flops in outbuf fail the operating point without it
.option method=trap klu

* ----------------------------------------------------------------------------
* supply and static controls
* ----------------------------------------------------------------------------
Vdd       vdd       0         pwl(0 0 1n {vdd})
Xringpd   0 vdd vdd  ringpd   INVx1_ASAP7_75t_R
Xbiaspd   0 vdd vdd  biaspd   INVx1_ASAP7_75t_R
Xen       0 vdd 0    en       INVx1_ASAP7_75t_R

* The bias filters are bypassed until 8 ns before the step and then close, as
* after a start. nring and vref then hold through the step instead of creeping
* toward their final values, which would read as a drift of the ring frequency.
Vfast     fastpulse 0         pwl(0 {vdd} {tstep-8n} {vdd} {tstep-7.98n} 0)
Rfast     fastpulse fastsrc   {2k*rscale}
Cfast     fastsrc   0         {10f*cscale}
Xfastb    0 vdd fastsrc fastb INVx1_ASAP7_75t_R
Xfast     0 vdd fastb   fast  INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* bias, DAC, ring and their loads
* ----------------------------------------------------------------------------
Xbias     vdd 0 biaspd fast nbias pbias nring vbp bias
* The fine units sit at the count of 4 that the logic holds outside lock, so the
* nominal DAC value is code + 4.
Xdac      vdd 0 nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 0 0 0 0 vdd vdd vdd vdd idac idac
Xring     vdd 0 ringpd nring band3 band2 band1 band0 idac vprop osc ring
Xdiv      vdd 0 osc q qb div2
Xbuf      vdd 0 en osc out outbuf
Cspine    out       0         150f

* vprop steps from vbp by a 20 ps edge centred on tstep
Vstep     vstep     vbp       pwl(0 0 {tstep-10p} 0 {tstep+10p} {step})
Rdrive    vstep     vprop     {100*rscale}

* wires between blocks
Cw_ringpd ringpd    0         {1f*wscale}
Cw_biaspd biaspd    0         {1f*wscale}
Cw_fastb  fastb     0         {1f*wscale}
Cw_fast   fast      0         {1f*wscale}
Cw_en     en        0         {1f*wscale}
Cw_nbias  nbias     0         {1f*wscale}
Cw_pbias  pbias     0         {1f*wscale}
Cw_nring  nring     0         {1f*wscale}
Cw_vbp    vbp       0         {1f*wscale}
Cw_idac   idac      0         {1f*wscale}
Cw_vprop  vprop     0         {1f*wscale}
Cw_osc    osc       0         {1f*wscale}
Cw_q      q         0         {1f*wscale}
Cw_qb     qb        0         {1f*wscale}
Cw_band3  band3     0         {1f*wscale}
Cw_band2  band2     0         {1f*wscale}
Cw_band1  band1     0         {1f*wscale}
Cw_band0  band0     0         {1f*wscale}
Cw_code10 code10    0         {1f*wscale}
Cw_code9  code9     0         {1f*wscale}
Cw_code8  code8     0         {1f*wscale}
Cw_code7  code7     0         {1f*wscale}
Cw_code6  code6     0         {1f*wscale}
Cw_code5  code5     0         {1f*wscale}
Cw_code4  code4     0         {1f*wscale}
Cw_code3  code3     0         {1f*wscale}
Cw_code2  code2     0         {1f*wscale}
Cw_code1  code1     0         {1f*wscale}
Cw_code0  code0     0         {1f*wscale}

* ----------------------------------------------------------------------------
* band and code bits through kit inverters
* ----------------------------------------------------------------------------
* Each source sets the complement of its bit, because a kit inverter drives every pin.
Vband3    bandin3   0  {vdd*(1-floor(band/8)+2*floor(band/16))}
Vband2    bandin2   0  {vdd*(1-floor(band/4)+2*floor(band/8))}
Vband1    bandin1   0  {vdd*(1-floor(band/2)+2*floor(band/4))}
Vband0    bandin0   0  {vdd*(1-band+2*floor(band/2))}
Vcode10   codein10  0  {vdd*(1-floor(code/1024)+2*floor(code/2048))}
Vcode9    codein9   0  {vdd*(1-floor(code/512)+2*floor(code/1024))}
Vcode8    codein8   0  {vdd*(1-floor(code/256)+2*floor(code/512))}
Vcode7    codein7   0  {vdd*(1-floor(code/128)+2*floor(code/256))}
Vcode6    codein6   0  {vdd*(1-floor(code/64)+2*floor(code/128))}
Vcode5    codein5   0  {vdd*(1-floor(code/32)+2*floor(code/64))}
Vcode4    codein4   0  {vdd*(1-floor(code/16)+2*floor(code/32))}
Vcode3    codein3   0  {vdd*(1-floor(code/8)+2*floor(code/16))}
Vcode2    codein2   0  {vdd*(1-floor(code/4)+2*floor(code/8))}
Vcode1    codein1   0  {vdd*(1-floor(code/2)+2*floor(code/4))}
Vcode0    codein0   0  {vdd*(1-code+2*floor(code/2))}
Xband3    0 vdd bandin3  band3  INVx1_ASAP7_75t_R
Xband2    0 vdd bandin2  band2  INVx1_ASAP7_75t_R
Xband1    0 vdd bandin1  band1  INVx1_ASAP7_75t_R
Xband0    0 vdd bandin0  band0  INVx1_ASAP7_75t_R
Xcode10   0 vdd codein10 code10 INVx1_ASAP7_75t_R
Xcode9    0 vdd codein9  code9  INVx1_ASAP7_75t_R
Xcode8    0 vdd codein8  code8  INVx1_ASAP7_75t_R
Xcode7    0 vdd codein7  code7  INVx1_ASAP7_75t_R
Xcode6    0 vdd codein6  code6  INVx1_ASAP7_75t_R
Xcode5    0 vdd codein5  code5  INVx1_ASAP7_75t_R
Xcode4    0 vdd codein4  code4  INVx1_ASAP7_75t_R
Xcode3    0 vdd codein3  code3  INVx1_ASAP7_75t_R
Xcode2    0 vdd codein2  code2  INVx1_ASAP7_75t_R
Xcode1    0 vdd codein1  code1  INVx1_ASAP7_75t_R
Xcode0    0 vdd codein0  code0  INVx1_ASAP7_75t_R

* Bias outputs and the vbp reference are preset near their final values. The
* reference alone needs about 40 ns to reach vdd/2 from 0 V, and the filters
* that close before the step would hold it short.
.ic v(nring)=0.44 v(vbp)={vdd/2} v(vprop)={vdd/2} v(xbias.vref)={vdd/2}

* The 2 ps limit gives about 120 points a cycle at 4 GHz, so that edge times
* interpolated from the written waveform stay well below 0.1 ps apart.
.tran 1p {tstep+10n} 0 2p

* ----------------------------------------------------------------------------
* frequency before and after the step
* ----------------------------------------------------------------------------
* Each window holds 8 periods and ends clear of the step down to 2.0 GHz.
.meas tran period_pre           trig v(osc) val={vdd/2} rise=1 td={tstep-5n}   targ v(osc) val={vdd/2} rise=9 td={tstep-5n}
.meas tran period_post          trig v(osc) val={vdd/2} rise=1 td={tstep+5n}   targ v(osc) val={vdd/2} rise=9 td={tstep+5n}
.meas tran vprop_pre            avg v(vprop) from={tstep-5n}   to={tstep-0.2n}
.meas tran vprop_post           avg v(vprop) from={tstep+5n}   to={tstep+9n}
.meas tran f_pre_ghz            param='8e-9/period_pre'
.meas tran f_post_ghz           param='8e-9/period_post'
.meas tran vprop_step_mv        param='1e3*(vprop_post-vprop_pre)'
.meas tran kp_settled_ghz_per_v param='(f_post_ghz-f_pre_ghz)/(vprop_post-vprop_pre)'

* ----------------------------------------------------------------------------
* waveform for nukmeasure.stepfit
* ----------------------------------------------------------------------------
* quit ends the run here, because ngspice -b would otherwise run the
* transient a second time after the control block.
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring_step.txt v(osc) v(vprop) v(idac) v(nring) v(vbp)
quit
.endc
.end
