* Small PLL hierarchy for the loop bench's netlist tests
.subckt bias ib_dco ib_psc vdd vss
*.PININFO ib_dco:O ib_psc:O vdd:B vss:B
XM1 ib_dco ib_dco vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=2
XM2 ib_psc ib_psc vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
.ends
.subckt coil p n ct
L1 p n 1n
.ends
.subckt dco outp outn coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3]
+ fine[2] fine[1] fine[0] ib vdd vss
*.PININFO outp:O outn:O coarse[4:0]:I fine[7]:I fine[6]:I fine[5]:I fine[4]:I fine[3]:I fine[2]:I fine[1]:I
*+ fine[0]:I ib:I vdd:B vss:B
XMC0 off0 coarse[0] vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMF7 off7 fine[7] vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMT tail ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=55
XMP outp outn tail vss sg13_lv_nmos w=20u l=0.13u ng=10 m=4
XCw1 ib vss cparasitic C=10f
.ends
.subckt phase_reset ref arm rst vdd vss
*.PININFO ref:I arm:I rst:O vdd:B vss:B
XM1 rstn ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 rst arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt counter clk s rst div ring[1] ring[0] vdd vss
*.PININFO clk:I s:I rst:I div:O ring[1:0]:O vdd:B vss:B
XM1 div clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM2 swal s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 ring[0] rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt divider clkp clkn s ref arm div ring[1] ring[0] ib vdd vss
*.PININFO clkp:I clkn:I s:I ref:I arm:I div:O ring[1:0]:O ib:I vdd:B vss:B
x1 ref arm rst vdd vss phase_reset
x2 clkp s rst div ring[1] ring[0] vdd vss counter
XMT tail ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=3
.ends
.subckt tdc ref div t[1] t[0] refr vdd vss
*.PININFO ref:I div:I t[1:0]:O refr:O vdd:B vss:B
XMR ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD div_b div vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT1 t[1] ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT0 t[0] div_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMF refr ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt retime ref t[1] t[0] ckr word[1] word[0] vdd vss
*.PININFO ref:I t[1:0]:I ckr:O word[1:0]:O vdd:B vss:B
XMR ckr ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 word[1] t[1] vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM0 word[0] t[0] vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt wdclk inp inn wdclk vdd vss
*.PININFO inp:I inn:I wdclk:O vdd:B vss:B
XM1 wdclk inp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt pll ref coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2]
+ fine[1] fine[0] s arm ckr word[1] word[0] div ring[1] ring[0] refr wdclk dco_p dco_n vdd vss
*.PININFO ref:I coarse[4:0]:I fine[7:0]:I s:I arm:I ckr:O word[1:0]:O div:O ring[1:0]:O refr:O wdclk:O dco_p:O
*+ dco_n:O vdd:B vss:B
x1 ib_dco ib_psc vdd vss bias
x3 dco_p dco_n coarse[4] coarse[3] coarse[2] coarse[1] coarse[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2]
+ fine[1] fine[0] ib_dco vdd vss dco
x6 dco_p dco_n s ref arm div ring[1] ring[0] ib_psc vdd vss divider
x7 ref div t[1] t[0] refr vdd vss tdc
x8 ref t[1] t[0] ckr word[1] word[0] vdd vss retime
x11 dco_p dco_n wdclk vdd vss wdclk
XCw1 ib_dco vss cparasitic C=10f
XCw2 dco_p vss cparasitic C=5f
XCw3 div vss cparasitic C=5f
XCt1 t[1] vss cparasitic C=2f
XCt0 t[0] vss cparasitic C=2f
xcoil dco_p dco_n vdd coil
.ends
