Dither cell fit, the delay of each code
* fit_corner.spice includes the corner header and fit_blocks.spice the block
* netlists. Each cell is driven and loaded as the pll's cell on REF is.
.include fit_corner.spice
.include fit_blocks.spice
.option method=trap klu
.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhigh high 0 {vdd}

* REF as the loop deck drives it, a kit inverter pair into 15 fF of wire
.subckt ref_drive source ref vdrv
XP1 mid source vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XN1 mid source 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 ref mid vdrv vdrv sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XN2 ref mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XCw ref 0 cparasitic C=15f
.ends

* the TDC's REF input and 3 fF of wire
.subckt tdc_input in vdd
XCw in 0 cparasitic C=3f
XPi inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNi inb in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCi inb 0 cparasitic C=1f
XPn inn inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNn inn inb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* one cell at each code
Vcells cells 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xr0 cells ref0 vdrv ref_drive
Xr1 cells ref1 vdrv ref_drive
Xr2 cells ref2 vdrv ref_drive
Xr3 cells ref3 vdrv ref_drive
Xr4 cells ref4 vdrv ref_drive
Xr5 cells ref5 vdrv ref_drive
Xr6 cells ref6 vdrv ref_drive
Xr7 cells ref7 vdrv ref_drive
Xd0 ref0 0 0 0 out0 vdd 0 dither
Xd1 ref1 0 0 high out1 vdd 0 dither
Xd2 ref2 0 high 0 out2 vdd 0 dither
Xd3 ref3 0 high high out3 vdd 0 dither
Xd4 ref4 high 0 0 out4 vdd 0 dither
Xd5 ref5 high 0 high out5 vdd 0 dither
Xd6 ref6 high high 0 out6 vdd 0 dither
Xd7 ref7 high high high out7 vdd 0 dither
Xl0 out0 vdd tdc_input
Xl1 out1 vdd tdc_input
Xl2 out2 vdd tdc_input
Xl3 out3 vdd tdc_input
Xl4 out4 vdd tdc_input
Xl5 out5 vdd tdc_input
Xl6 out6 vdd tdc_input
Xl7 out7 vdd tdc_input

.control
set num_threads=1
let vh = vsup/2
save v(ref0) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.25p 0.8n 0 0.25p
let steps = length(time)
print steps

* time each code from its REF pin to its output
foreach k 0 1 2 3 4 5 6 7
  let tin = -1
  let tout = -1
  meas tran tin when v(ref$k)=vh rise=1
  meas tran tout when v(out$k)=vh rise=1 td=$&tin
  if (tin > 0) & (tout > tin)
    let delay = tout - tin
    echo "fit_dither: code $k delay $&delay"
  else
    echo "fit_dither: code $k has no REF or output edge"
  end
end
quit
.endc
.end
