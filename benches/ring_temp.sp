ring temperature bench: the ring at its lock code at -40, 25 and 125 C
* ----------------------------------------------------------------------------
* ring_temp.sp   ring frequency and nring current against temperature
* ----------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1

* Band and coarse code of the lock at tt, the preset less its four fine units.
* benches/ring_temp.py sets each corner's own. With iring above zero an ideal
* current into a ring diode drives nring in place of the bias' own branch.
.param band=9 code=711 iring=0

.include ../circuits/bias.spice
.include ../circuits/idac.spice
.include ../circuits/ring.spice
.include ../circuits/div2.spice
.include ../circuits/outbuf.spice

* Operating point and start as in the ring bench.
.option klu method=trap abstol=1e-11 itl1=500 rshunt=1e10 noopiter
.ic v(osc)=0

* ---- supplies -------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vstim     vstim     0         {vdd}
Vhalf     vhalf     0         {vdd/2}

* en is low at the operating point, as the logic holds it at reset, and rises at
* once, so the ring runs with outbuf's self-bias closed as in lock.
Venshape  enshape   0         pwl(0 1 20p 1 40p 0)
Benin     enin      0         V = v(vstim)*v(enshape)
Xen       0 vstim enin en INVx1_ASAP7_75t_R
Cw_en     en        0         {1f*wscale}

* ---- nring from the bias or from an ideal current ----------------------------------
Xbias     vdd 0 0 vdd nbias pbias nbranch vbp bias
Iring     vdd       rdio      {max(iring, 1n)}
Nrdiodea  rdio      rdio      xrdiode   0  nmos_lvt  L=20n nfin=20
Nrdiodeb  xrdiode   rdio      0         0  nmos_lvt  L=20n nfin=20
Rbranch   nbranch   nring     {iring > 0 ? 1e12 : 1}
Rideal    rdio      nring     {iring > 0 ? 1 : 1e12}

* test mirror of the ring diode, its drain at vdd/2
Vtest     dtest     vhalf     0
Ntesta    dtest     nring     xtest     0  nmos_lvt  L=20n nfin=20
Ntestb    xtest     nring     0         0  nmos_lvt  L=20n nfin=20

* ---- DAC, ring and loads ---------------------------------------------------------
* vprop sits at an ideal vdd/2, where vbp holds it, so only nring moves the ring.
* The fine units sit at the count of 4 that the logic holds outside lock, so the
* nominal DAC value is code + 4.
Xdac      vdd 0 nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 0 0 0 0 vdd vdd vdd vdd idac idac
Xring     vdd 0 0 nring band3 band2 band1 band0 idac vhalf osc ring
Xdiv      vdd 0 osc q qb div2
Xbuf      vdd 0 en osc out outbuf
Cspine    out       0         150f
Cw_nbias  nbias     0         {1f*wscale}
Cw_pbias  pbias     0         {1f*wscale}
Cw_nring  nring     0         {1f*wscale}
Cw_vbp    vbp       0         {1f*wscale}
Cw_idac   idac      0         {1f*wscale}
Cw_osc    osc       0         {1f*wscale}
Cw_q      q         0         {1f*wscale}
Cw_qb     qb        0         {1f*wscale}

* ---- band and code bits through kit inverters -----------------------------------
* Each source sets the complement of its bit.
Vband3    bandin3  0  {vdd*(1-floor(band/8)+2*floor(band/16))}
Xband3    0 vstim bandin3 band3 INVx1_ASAP7_75t_R
Cw_band3  band3    0  {1f*wscale}
Vband2    bandin2  0  {vdd*(1-floor(band/4)+2*floor(band/8))}
Xband2    0 vstim bandin2 band2 INVx1_ASAP7_75t_R
Cw_band2  band2    0  {1f*wscale}
Vband1    bandin1  0  {vdd*(1-floor(band/2)+2*floor(band/4))}
Xband1    0 vstim bandin1 band1 INVx1_ASAP7_75t_R
Cw_band1  band1    0  {1f*wscale}
Vband0    bandin0  0  {vdd*(1-floor(band/1)+2*floor(band/2))}
Xband0    0 vstim bandin0 band0 INVx1_ASAP7_75t_R
Cw_band0  band0    0  {1f*wscale}
Vcode10  codein10  0  {vdd*(1-floor(code/1024)+2*floor(code/2048))}
Xcode10  0 vstim codein10 code10 INVx1_ASAP7_75t_R
Cw_code10  code10  0  {1f*wscale}
Vcode9   codein9   0  {vdd*(1-floor(code/512)+2*floor(code/1024))}
Xcode9   0 vstim codein9 code9 INVx1_ASAP7_75t_R
Cw_code9   code9   0  {1f*wscale}
Vcode8   codein8   0  {vdd*(1-floor(code/256)+2*floor(code/512))}
Xcode8   0 vstim codein8 code8 INVx1_ASAP7_75t_R
Cw_code8   code8   0  {1f*wscale}
Vcode7   codein7   0  {vdd*(1-floor(code/128)+2*floor(code/256))}
Xcode7   0 vstim codein7 code7 INVx1_ASAP7_75t_R
Cw_code7   code7   0  {1f*wscale}
Vcode6   codein6   0  {vdd*(1-floor(code/64)+2*floor(code/128))}
Xcode6   0 vstim codein6 code6 INVx1_ASAP7_75t_R
Cw_code6   code6   0  {1f*wscale}
Vcode5   codein5   0  {vdd*(1-floor(code/32)+2*floor(code/64))}
Xcode5   0 vstim codein5 code5 INVx1_ASAP7_75t_R
Cw_code5   code5   0  {1f*wscale}
Vcode4   codein4   0  {vdd*(1-floor(code/16)+2*floor(code/32))}
Xcode4   0 vstim codein4 code4 INVx1_ASAP7_75t_R
Cw_code4   code4   0  {1f*wscale}
Vcode3   codein3   0  {vdd*(1-floor(code/8)+2*floor(code/16))}
Xcode3   0 vstim codein3 code3 INVx1_ASAP7_75t_R
Cw_code3   code3   0  {1f*wscale}
Vcode2   codein2   0  {vdd*(1-floor(code/4)+2*floor(code/8))}
Xcode2   0 vstim codein2 code2 INVx1_ASAP7_75t_R
Cw_code2   code2   0  {1f*wscale}
Vcode1   codein1   0  {vdd*(1-floor(code/2)+2*floor(code/4))}
Xcode1   0 vstim codein1 code1 INVx1_ASAP7_75t_R
Cw_code1   code1   0  {1f*wscale}
Vcode0   codein0   0  {vdd*(1-floor(code/1)+2*floor(code/2))}
Xcode0   0 vstim codein0 code0 INVx1_ASAP7_75t_R
Cw_code0   code0   0  {1f*wscale}

* ---- one run a temperature ------------------------------------------------------
* Eight periods after 1.2 ns, at a 3 ps step, from a start at the operating
* point of each temperature.
.control
set num_threads=1
option temp=-40
tran 1p 4n 0 3p
let half = v(vhalf)[0]
meas tran t1 when v(osc)=$&half rise=1 td=1.2n
meas tran t9 when v(osc)=$&half rise=9 td=1.2n
let frequency = 8e-9/(t9 - t1)
meas tran itest avg i(vtest) from=1.2n to=4n
let current = -1e6*itest
set f_m40 = "$&frequency"
set i_m40 = "$&current"
echo "f_m40_ghz = $f_m40"
echo "iring_m40_ua = $i_m40"
option temp=25
tran 1p 4n 0 3p
let half = v(vhalf)[0]
meas tran t1 when v(osc)=$&half rise=1 td=1.2n
meas tran t9 when v(osc)=$&half rise=9 td=1.2n
let frequency = 8e-9/(t9 - t1)
meas tran itest avg i(vtest) from=1.2n to=4n
let current = -1e6*itest
set f_25 = "$&frequency"
set i_25 = "$&current"
echo "f_25_ghz = $f_25"
echo "iring_25_ua = $i_25"
option temp=125
tran 1p 4n 0 3p
let half = v(vhalf)[0]
meas tran t1 when v(osc)=$&half rise=1 td=1.2n
meas tran t9 when v(osc)=$&half rise=9 td=1.2n
let frequency = 8e-9/(t9 - t1)
meas tran itest avg i(vtest) from=1.2n to=4n
let current = -1e6*itest
set f_125 = "$&frequency"
set i_125 = "$&current"
echo "f_125_ghz = $f_125"
echo "iring_125_ua = $i_125"
let drift_ppm_per_k = 1e6*($f_125 - $f_m40)/(165*$f_25)
let cold_ppm_per_k = 1e6*($f_25 - $f_m40)/(65*$f_25)
let hot_ppm_per_k = 1e6*($f_125 - $f_25)/(100*$f_25)
let iring_ppm_per_k = 1e6*($i_125 - $i_m40)/(165*$i_25)
echo "drift_ppm_per_k = $&drift_ppm_per_k"
echo "cold_ppm_per_k = $&cold_ppm_per_k"
echo "hot_ppm_per_k = $&hot_ppm_per_k"
echo "iring_ppm_per_k = $&iring_ppm_per_k"
quit
.endc
.end
