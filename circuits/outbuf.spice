* ----------------------------------------------------------------------------
* outbuf.spice   spine driver with glitch-free retimed enable
* ----------------------------------------------------------------------------
.subckt outbuf vdd vss en in out

* ---- input stage, 16 repeated inverters, self-biased --------------------------
* in is AC-coupled and Rself returns n1 to the gates, so the mean of sl equals the
* mean of n1 and the ring node is sliced near its own mean. Rself with Cself (about
* 1.2 ns) must stay long against the ring's longest half period, or sl relaxes back
* through the threshold and cuts the pulse.
Cself   in  sl   {10f*cscale}
Rself   sl  rb   {100k*rscale}
Nin1p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin1n   n1  sl   vss  vss  nmos_lvt L=20n nfin=2    $ one of 16 repeats, 2 fins center out over the corners
Nin2p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin2n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin3p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin3n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin4p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin4n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin5p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin5n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin6p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin6n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin7p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin7n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin8p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin8n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin9p   n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin9n   n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin10p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin10n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin11p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin11n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin12p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin12n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin13p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin13n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin14p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin14n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin15p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin15n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above
Nin16p  n1  sl   vdd  vdd  pmos_lvt L=20n nfin=1    $ one of 16 repeats, 20 mV averages to 5 mV
Nin16n  n1  sl   vss  vss  nmos_lvt L=20n nfin=1    $ one of 16 repeats, as above

* ---- self-bias opened during the clear ---------------------------------------------
* While the synchroniser is cleared the feedback is opened and Rself pulls sl to vss,
* so a stopped ring leaves n1 high and the stage draws no current. The switch sits at
* the n1 end, so the ring node still sees Cself in series with the stage's gates.
Nclrip  clr  clrn vdd  vdd  pmos_lvt L=20n nfin=1
Nclrin  clr  clrn vss  vss  nmos_lvt L=20n nfin=1
Nfbn    n1   clrn rb   vss  nmos_lvt L=20n nfin=1    $ rail to rail at n1, a pair passes both ends
Nfbp    n1   clr  rb   vdd  pmos_lvt L=20n nfin=1
Nrbpull rb   clr  vss  vss  nmos_lvt L=20n nfin=1

* ---- enable held back until the self-bias has settled -------------------------------
* sl starts at vss after a clear and takes a few time constants of Rself to reach the
* slicing level. armed rises about 2 ns after en, so the synchroniser opens the gate
* only on full-width pulses. It falls within a few gate delays of en.
Narmp   achg  enn  vdd  vdd  pmos_lvt L=20n nfin=1
Rarm    achg  armed {40k*rscale}                     $ with Carm, tracks Rself and Cself over the corners
Carm    armed vss   {50f*cscale}
Narmn   armed enn  vss  vss  nmos_lvt L=20n nfin=4   $ discharges within a few gate delays
Xarmi   vss vdd armed waitn  INVx1_ASAP7_75t_R

* ---- enable synchroniser on the falling edge of in ---------------------------------
* Both flops are clocked by n1, so gaten changes just after in falls and is settled
* long before in rises again. The NOR below is then only opened or closed while in is
* low, which keeps every pulse on out full width.
Xeni   vss vdd en  enn   INVx1_ASAP7_75t_R
Xsync1 vss vdd n1  waitn vdd clrn ens1   DFFASRHQNx1_ASAP7_75t_R
Xsync2 vss vdd n1  ens1 clrn vdd  gaten  DFFASRHQNx1_ASAP7_75t_R

* ---- clear after en has been low for a while ---------------------------------------
* The flops are cleared (clrn low) once en is low and held is low. held rises at once
* with en and falls about 2 ns after en falls, when the synchroniser has long since
* closed the gate, so the clear never races an edge of in. At power-up held starts
* low, and a power-up with en low passes no ring pulse.
Nhldp  held  enn  vdd  vdd  pmos_lvt L=20n nfin=2   $ charges held within one gate delay
Nhldn  hdis  enn  vss  vss  nmos_lvt L=20n nfin=1   $ discharge only while en is low, no static current
Rhold  held  hdis {90k*rscale}                      $ with Chold, about 2 ns to half supply
Chold  held  vss  {50f*cscale}
Xhldi  vss vdd held heldn  INVx1_ASAP7_75t_R
Xclr   vss vdd enn heldn clrn  NAND2xp5_ASAP7_75t_R

* ---- gate, g = in and enable ------------------------------------------------------
Ngp1   gp  gaten vdd vdd  pmos_lvt L=20n nfin=16   $ series pair, rise matched to the fall of Ngn1
Ngp2   g   n1    gp  vdd  pmos_lvt L=20n nfin=16   $ series pair, as Ngp1
Ngn1   g   n1    vss vss  nmos_lvt L=20n nfin=8    $ fanout of about 4 into the next stage
Ngn2   g   gaten vss vss  nmos_lvt L=20n nfin=2    $ holds g low while disabled, off the clock path

* ---- spine driver -----------------------------------------------------------------
Nd2p   h   g     vdd vdd  pmos_lvt L=20n nfin=28   $ fanout of about 4 into the last stage
Nd2n   h   g     vss vss  nmos_lvt L=20n nfin=28   $ as Nd2p
Nd3p   out h     vdd vdd  pmos_lvt L=20n nfin=106  $ 106 against 96 fins levels rise and fall delay
Nd3n   out h     vss vss  nmos_lvt L=20n nfin=96   $ about 20 ps edges (20-80 %) into 150 fF

* ---- wire loads ----------------------------------------------------------------
Cw_n1    n1    vss {0.15f*wscale} $ local wire estimate
Cw_sl    sl    vss {0.15f*wscale} $ local wire estimate
Cw_rb    rb    vss {0.15f*wscale} $ local wire estimate
Cw_clr   clr   vss {0.15f*wscale} $ local wire estimate
Cw_achg  achg  vss {0.15f*wscale} $ local wire estimate
Cw_waitn waitn vss {0.15f*wscale} $ local wire estimate
Cw_enn   enn   vss {0.15f*wscale} $ local wire estimate
Cw_ens1  ens1  vss {0.15f*wscale} $ local wire estimate
Cw_gaten gaten vss {0.15f*wscale} $ local wire estimate
Cw_clrn  clrn  vss {0.15f*wscale} $ local wire estimate
Cw_heldn heldn vss {0.15f*wscale} $ local wire estimate
Cw_hdis  hdis  vss {0.15f*wscale} $ local wire estimate
Cw_gp    gp    vss {0.15f*wscale} $ local wire estimate
Cw_g     g     vss {0.15f*wscale} $ local wire estimate
Cw_h     h     vss {0.15f*wscale} $ local wire estimate
.ends outbuf
