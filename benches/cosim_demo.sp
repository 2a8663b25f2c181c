cosim_demo: loop logic in d_cosim over 200 reference cycles
* ----------------------------------------------------------------------------
* cosim_demo.sp   loop logic run by Verilator inside ngspice
* ----------------------------------------------------------------------------
* The library comes from make -f rtl/rtl.mk cosim COSIM_DIR=<run folder> with
* the default presets (band 8, code 1024, icp 10, m 7, gear 16, en forced),
* and the deck runs in that folder.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.option method=trap

* ---- supplies ----------------------------------------------------------------
Vdd       vdd    0  {vdd}

* ---- stimulus ----------------------------------------------------------------
* ref_clk rises at 2 ns + k*4 ns and fb 1 ns after it. rst_n and early change on
* the falling edges. early alternates every cycle until 500 ns and is held high after it.
Vref      ref    0  pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Vfb       fb     0  pulse(0 {vdd} 3n 20p 20p 1.98n 4n)
Vrst      rstn   0  pulse(0 {vdd} 16n 20p 20p 1 2)
Vtoggle   toggle 0  pulse(0 {vdd} 4n 20p 20p 3.98n 8n)
Vhold     hold   0  pulse(0 {vdd} 500n 20p 20p 1 2)
Vpfd      pfd    0  0

Ain       [ref rstn fb toggle hold pfd] [dref drstn dfb dtoggle dhold dpfd] to_digital
Aearly    [dtoggle dhold] dearly early_or

.model to_digital adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model early_or   d_or        rise_delay=1p fall_delay=1p

* ---- logic -------------------------------------------------------------------
* Input vector MSB first: ref_clk rst_n fb early pfd_early.
* Output vector MSB first: fine[7:0], then code[10:0] band[3:0] icp[4:0] m[2:0]
* cp_en force_up force_dn en lock bias_pd fast_start.
Alogic    [dref drstn dfb dearly dpfd]
+         [dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+          dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+          dband3 dband2 dband1 dband0 dicp4 dicp3 dicp2 dicp1 dicp0 dm2 dm1 dm0
+          dcp_en dforce_up dforce_dn den dlock dbias_pd dfast_start] nukcore_cosim
.model nukcore_cosim d_cosim simulation="./nukcore_cosim.so" delay=1p

* ---- outputs -----------------------------------------------------------------
* code is the DAC's nominal value, the coarse code plus the fine units on.
Aout      [dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dlock den]
+         [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 lock en] to_analog
Afine     [dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0]
+         [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog
.model to_analog  dac_bridge  out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
tran 10p 808n
let code = (1024*v(code10) + 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+       + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + v(fine7) + v(fine6) + v(fine5)
+       + v(fine4) + v(fine3) + v(fine2) + v(fine1) + v(fine0)) / v(vdd)
let coarse = (1024*v(code10) + 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+       + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
let lock_level = v(lock) / v(vdd)
let en_level = v(en) / v(vdd)
meas tran code_reset find code at=10n
meas tran code_final find code at=807n
meas tran coarse_reset find coarse at=10n
meas tran coarse_low find coarse at=500n
meas tran code_average avg code from=504n to=804n
meas tran lock_time when lock_level=0.5 rise=1
meas tran en_start find en_level at=10n

* ---- agreement with the Verilog simulators -----------------------------------
* The same stimulus on Icarus gives the preset 1024 in reset, lock 64 cycles
* after the load edge at 26 ns, two cycles at 1023 among the 75 cycles of the
* average, and 1024 at the end. The coarse code is 1020 in reset and stays there
* in the finest gear.
let lock_cycle = (lock_time - 26n) / 4n
let low_cycles = 75 * (1024 - code_average)
let agrees = abs(code_reset - 1024) lt 0.01 and abs(code_final - 1024) lt 0.01
let agrees = agrees and abs(lock_cycle - 64) lt 0.1 and abs(low_cycles - 2) lt 0.1 and en_start gt 0.99
let agrees = agrees and abs(coarse_reset - 1020) lt 0.01 and abs(coarse_low - 1020) lt 0.01
echo "lock_cycle = $&lock_cycle"
echo "code_low_cycles = $&low_cycles"
echo "cosim_agrees = $&agrees"
.endc
.end
