Hatlo fabric clock path

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/dco_buffer.spice
.include ../build/netlist/div2.spice
.include ../build/netlist/fabric_buffer.spice
.include ../build/netlist/wdclk.spice

.param vdd=1.2 cml_cm=1.0
.param fdco=3.875g drop=0.28
.param vhalf={vdd/2} tstart=5n tstop=11n

* The div2 outputs sit a mean load drop (drop, 0.28 V at tt) under vcml, so their
* common mode is vdd - drop with vcml at vdd. Scale it by cml_cm with
* vcml = cml_cm*(vdd - drop) + drop.
.param vcml={cml_cm*(vdd - drop) + drop}

* supply each block on its own source
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vcml vcml 0 {vcml}
vfab vdd_fab 0 {vdd}
vref vdd_ref 0 {vdd}
vwd vdd_wd 0 {vdd}

* bias the tails from the replica-swing loop
xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd_ref 0 bias

* drive the tank swing, 0.8 V differential amplitude around vdd - 0.1 V, through 100 ohm
vtp tankp 0 sin({vdd - 0.1} 0.4 {fdco} 0 0 0)
vtn tankn 0 sin({vdd - 0.1} 0.4 {fdco} 0 0 180)
xrsp tankp inp 0 rppd w=2u l=0.5u m=1 b=0
xrsn tankn inn 0 rppd w=2u l=0.5u m=1 b=0

* run the clock path into the 1 pF fabric load
xbuf inp inn clkp clkn ib_buf1 vdd_buf 0 dco_buffer
xdiv clkp clkn divp divn ib_div2 vcml vdd_div 0 div2
xfab divp divn clk_fabric vdd_fab 0 fabric_buffer
xload clk_fabric 0 cap_cmim w=25.82u l=25.82u m=1

* load div2 with the watchdog clock, as in the pll, its output into 10 fF and a logic input
xwd divp divn wdclk vdd_wd 0 wdclk
xcwd wdclk 0 cparasitic C=10f
xwln wdclkb wdclk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xwlp wdclkb wdclk vdd_wd vdd_wd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* start the divider off its balanced point, which the symmetric deck would otherwise hold
.ic v(divp)={vcml} v(divn)={vcml - drop}

* A 5 ps maximum step with KLU and a start at 5 ns take about half the CPU time of
* a 2 ps step from 8 ns: at tt, cml_cm 1.0, mismatch sample 3, the duty read
* 50.514% against 50.547% (0.17 ps of the 516 ps period). The edges at the
* 1 pF load are interpolated between points, not taken on the step grid.
.option method=trap klu
.tran 1p {tstop} 0 5p

* measure duty over eight periods after the coupling has settled
.meas tran tr1 when v(clk_fabric)=vhalf rise=1 td=tstart
.meas tran tr2 when v(clk_fabric)=vhalf rise=2 td=tstart
.meas tran tr3 when v(clk_fabric)=vhalf rise=3 td=tstart
.meas tran tr4 when v(clk_fabric)=vhalf rise=4 td=tstart
.meas tran tr5 when v(clk_fabric)=vhalf rise=5 td=tstart
.meas tran tr6 when v(clk_fabric)=vhalf rise=6 td=tstart
.meas tran tr7 when v(clk_fabric)=vhalf rise=7 td=tstart
.meas tran tr8 when v(clk_fabric)=vhalf rise=8 td=tstart
.meas tran tr9 when v(clk_fabric)=vhalf rise=9 td=tstart
.meas tran tf1 when v(clk_fabric)=vhalf fall=1 td=tstart
.meas tran tf2 when v(clk_fabric)=vhalf fall=2 td=tstart
.meas tran tf3 when v(clk_fabric)=vhalf fall=3 td=tstart
.meas tran tf4 when v(clk_fabric)=vhalf fall=4 td=tstart
.meas tran tf5 when v(clk_fabric)=vhalf fall=5 td=tstart
.meas tran tf6 when v(clk_fabric)=vhalf fall=6 td=tstart
.meas tran tf7 when v(clk_fabric)=vhalf fall=7 td=tstart
.meas tran tf8 when v(clk_fabric)=vhalf fall=8 td=tstart
.meas tran tf9 when v(clk_fabric)=vhalf fall=9 td=tstart
.meas tran period param='(tr9 - tr1)/8'
.meas tran duty_pct param='100*(tf1 > tr1 ? (tf1+tf2+tf3+tf4+tf5+tf6+tf7+tf8) - (tr1+tr2+tr3+tr4+tr5+tr6+tr7+tr8) : (tf2+tf3+tf4+tf5+tf6+tf7+tf8+tf9) - (tr1+tr2+tr3+tr4+tr5+tr6+tr7+tr8))/(tr9 - tr1)'

* report the supply power of each block
.meas tran ifab avg i(vfab) from=tstart to=tstop
.meas tran idiv avg i(vcml) from=tstart to=tstop
.meas tran ibuf avg i(vbuf) from=tstart to=tstop
.meas tran ibias avg i(vref) from=tstart to=tstop
.meas tran power_mw param='-1000*vdd*ifab'
.meas tran div2_mw param='-1000*vcml*idiv'
.meas tran buffer_mw param='-1000*vdd*ibuf'
.meas tran bias_mw param='-1000*vdd*ibias'

* log the CPU time of the run
* Run and quit inside .control, since batch mode would otherwise run the analysis again after it.
.control
run
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
