Loop start codes, three fine codes of one band on the loop's front

* The front is the pll without its TDC, retime and dither cells, which only
* load REF and DIV and rest while the divider is held, so the DCO runs with
* every load that the loop gives it. A test holds its instances to those of
* the pll.
* The first fine code holds for first seconds, long enough for the bias to
* settle, and each later code for segment seconds. The node voltages are
* written at state_count instants spread over the phases of the DCO's
* cycle, which the loop bench averages into the state that the transistor
* run starts from. The loop bench writes loop_codes.param and runs the deck
* in its run folder.
.include corner.spice
.include loop_codes.param
.include netlists.spice
.option method=trap xtrtol=7
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.csparam tstep={time_step}
.csparam first={first}
.csparam segment={segment}
.csparam tstop={first + 2*segment}
.csparam supply={vdd}
.csparam fine_b={fine_b}
.csparam fine_c={fine_c}
.csparam state_start={state_start}
.csparam state_spacing={state_spacing}
.csparam state_count={state_count}

vdd vdd 0 {vdd}

* hold the divider, N = 31, with REF low
varm arm 0 {vdd}
vs s 0 {vdd}
vref ref 0 0

* The coarse code holds for the whole run, since a coarse cell takes
* nanoseconds to settle after a switch.
vcoarse_4 coarse_4 0 {vdd*bit(coarse, 4)}
vcoarse_3 coarse_3 0 {vdd*bit(coarse, 3)}
vcoarse_2 coarse_2 0 {vdd*bit(coarse, 2)}
vcoarse_1 coarse_1 0 {vdd*bit(coarse, 1)}
vcoarse_0 coarse_0 0 {vdd*bit(coarse, 0)}
vfine_7 fine_7 0 {vdd*bit(fine_a, 7)}
vfine_6 fine_6 0 {vdd*bit(fine_a, 6)}
vfine_5 fine_5 0 {vdd*bit(fine_a, 5)}
vfine_4 fine_4 0 {vdd*bit(fine_a, 4)}
vfine_3 fine_3 0 {vdd*bit(fine_a, 3)}
vfine_2 fine_2 0 {vdd*bit(fine_a, 2)}
vfine_1 fine_1 0 {vdd*bit(fine_a, 1)}
vfine_0 fine_0 0 {vdd*bit(fine_a, 0)}

* the pll without tdc, retime and dither, with the pll's instance names
.subckt pll_front coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2]
+ fine[1] fine[0] s ref arm div ring[7] ring[6] ring[5] ring[4] ring[3] ring[2] ring[1] ring[0] wdclk clk_fabric dco_p dco_n
+ vdd vss
x1 ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd vss bias
x3 dco_p dco_n coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ ib_dco vdd vss dco
x4 dco_p dco_n buf1_p buf1_n ib_buf1 vdd vss dco_buffer
x5 dco_p dco_n buf0_p buf0_n ib_buf0 vdd vss dco_buffer
XCw1 ib_dco vss cparasitic C=10f
XCw2 ib_buf1 vss cparasitic C=10f
XCw3 ib_buf0 vss cparasitic C=10f
XCw4 ib_psc vss cparasitic C=10f
XCw5 ib_div2 vss cparasitic C=10f
x6 buf1_p buf1_n s ref arm div ring[7] ring[6] ring[5] ring[4] ring[3] ring[2] ring[1] ring[0] ib_psc vdd vss divider
XCw8 buf1_p vss cparasitic C=5f
XCw9 buf1_n vss cparasitic C=5f
x9 buf0_p buf0_n half_p half_n ib_div2 vdd vdd vss div2
XCw10 buf0_p vss cparasitic C=5f
XCw11 buf0_n vss cparasitic C=5f
x10 half_p half_n clk_fabric vdd vss fabric_buffer
x11 half_p half_n wdclk vdd vss wdclk
XCw12 half_p vss cparasitic C=5f
XCw13 half_n vss cparasitic C=5f
XC1 clk_fabric vss cap_cmim w=25.82e-6 l=25.82e-6 m=1
XCw6 dco_p vss cparasitic C=5f
XCw7 dco_n vss cparasitic C=5f
XCw14 div vss cparasitic C=5f
XCw15 ref vss cparasitic C=15f
XCw17[7] ring[7] vss cparasitic C=10f
XCw17[6] ring[6] vss cparasitic C=10f
XCw17[5] ring[5] vss cparasitic C=10f
XCw17[4] ring[4] vss cparasitic C=10f
XCw17[3] ring[3] vss cparasitic C=10f
XCw17[2] ring[2] vss cparasitic C=10f
XCw17[1] ring[1] vss cparasitic C=10f
XCw17[0] ring[0] vss cparasitic C=10f
XCw19 wdclk vss cparasitic C=10f
xcoil dco_p dco_n vdd coil
.ends pll_front

* place the front under the pll's name, so its node names are the pll's
xpll coarse_4 coarse_3 coarse_2 coarse_1 coarse_0 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ s ref arm div ring_7 ring_6 ring_5 ring_4 ring_3 ring_2 ring_1 ring_0 wdclk clk_fabric dco_p dco_n vdd 0 pll_front

* unbalance the tank so the DCO starts at once
.ic v(dco_p)={vdd+0.15} v(dco_n)={vdd-0.15}

.control
set num_threads=1
save v(dco_p) v(dco_n)

* write the node voltages over the DCO's cycle
let count = 0
while count < state_count
  let now = state_start + count*state_spacing
  stop when time > $&now
  if count = 0
    tran $&tstep $&tstop 0 $&tstep
  else
    resume
  end
  delete all
  set state_file = "loop_codes_state_$&count"
  wrnodev $state_file
  let count = count + 1
end

* step the fine code twice
let codes = vector(2)
let codes[0] = fine_b
let codes[1] = fine_c
let step = 0
while step < 2
  let now = first + step*segment
  stop when time > $&now
  resume
  delete all
  let code = codes[step]
  let bit = 0
  while bit < 8
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    set source = "vfine_$&bit"
    alter $source dc = $&level
    let bit = bit + 1
  end
  echo "loop_codes: fine $&code from $&now"
  let step = step + 1
end
let now = first + 2*segment
stop when time > $&now
resume
delete all

* write the tank voltage for the edge count
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_codes.txt v(dco_p) v(dco_n)
echo "loop_codes: done"
quit
.endc
.end
