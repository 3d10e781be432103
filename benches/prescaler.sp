Prescaler bench

.param fin=3.875e9 mcv=0 trel=0.4n
.option method=trap

* supplies, one for each block so that their power can be read
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* bias
xbias ib_dco ib_buf1 ib_buf0 ib_psc ib_div2 vdd vss bias

* tank stand-in: 0.8 V differential amplitude around vdd - 0.1 V, 100 ohm a side
vtp tkp 0 sin({vdd-0.1} 0.4 {fin})
vtn tkn 0 sin({vdd-0.1} -0.4 {fin})
xrtp tkp inp vss rppd w=4u l=1.27u m=1 b=0
xrtn tkn inn vss rppd w=4u l=1.27u m=1 b=0

* modulus control through an inverter the size of the counter's mc driver
vmc mcs 0 {(1-mcv)*vdd}
xmcn mc mcs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmcp mc mcs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcmc mc vss cparasitic C=4f

* reset through 1 kohm
vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
xrrst rsts rst vss rppd w=1u l=3.6u m=1 b=0
xcrst rst vss cparasitic C=8f

* chain under test, with the divider's wire loads
xbuf inp inn clkp clkn ib_buf1 vdd vss dco_buffer
xdut clkp clkn mc rst outp outn ib_psc vddp vss prescaler
xconv outp outn out vddc vss cml2cmos
xcop outp vss cparasitic C=2f
xcon outn vss cparasitic C=2f
xcout out vss cparasitic C=3f

* counter on the converter output, running with s and rst held low
vs s 0 0
vcr crst 0 0
xcnt out s crst mcc div ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 vdd vss counter

* load each ring tap with 10 fF of wire and a logic input
xload_ring7_n ring7b ring7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring7_p ring7b ring7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring7 ring7 vss cparasitic c=10f
xload_ring6_n ring6b ring6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring6_p ring6b ring6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring6 ring6 vss cparasitic c=10f
xload_ring5_n ring5b ring5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring5_p ring5b ring5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring5 ring5 vss cparasitic c=10f
xload_ring4_n ring4b ring4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring4_p ring4b ring4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring4 ring4 vss cparasitic c=10f
xload_ring3_n ring3b ring3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring3_p ring3b ring3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring3 ring3 vss cparasitic c=10f
xload_ring2_n ring2b ring2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring2_p ring2b ring2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring2 ring2 vss cparasitic c=10f
xload_ring1_n ring1b ring1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring1_p ring1b ring1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring1 ring1 vss cparasitic c=10f
xload_ring0_n ring0b ring0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_ring0_p ring0b ring0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwire_ring0 ring0 vss cparasitic c=10f

* counter mc output on its own net, loaded like the prescaler's mc input
xlmn vss mcc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlmp vdd mcc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xcmcc mcc vss cparasitic C=4f

.control
set num_threads=1

* find the supply from the operating point
op
let vm = v(vdd)/2
set vmid = "$&vm"
set vsup = "$&v(vdd)"
set trel = 0.4e-9
set delays = 1

* release delay, clock-to-output delay, swing and power at 3.875 GHz
set ok_a = 0
set ok_b = 0
if $delays > 0.5
foreach mode 0 1
  alterparam fin=3.875e9
  alterparam mcv=$mode
  reset
  echo "run: 3.875 GHz, mc = $mode"
  tran 5p 5n 0 5p
  let vdiff = v(clkp) - v(clkn)
  let vout = v(outp) - v(outn)
  let t_psc = -1
  let t_cmos = -1
  let t_q = -1
  let t_c = -1
  let t_o = -1
  meas tran t_psc when vout=0 rise=1 td=$trel
  meas tran t_cmos when v(out)=$vmid rise=1 td=$trel
  meas tran t_q when vout=0 rise=1 td=3.5n
  let t_back = t_q - 1/3.875e9
  meas tran t_c when vdiff=0 rise=1 td=$&t_back
  meas tran t_o when v(out)=$vmid rise=1 td=$&t_q
  let ok = (t_psc gt 0) * (t_cmos gt 0) * (t_q gt 0) * (t_c gt 0) * (t_o gt 0)
  let release = (t_psc - $trel)*1e12
  let release_cmos = (t_cmos - $trel)*1e12
  let clk_q = (t_q - t_c)*1e12
  let q_cmos = (t_o - t_q)*1e12
  if $mode = 0
    set ok_a = "$&ok"
    set release_div2 = "$&release"
    set release_cmos2 = "$&release_cmos"
    set clk_to_out = "$&clk_q"
    set out_to_cmos = "$&q_cmos"
    meas tran vhi max v(outp) from=2.5n to=5n
    meas tran vlo min v(outp) from=2.5n to=5n
    let swing = (vhi - vlo)*1000
    set swing = "$&swing"
    meas tran ip avg i(vddp) from=2n to=5n
    meas tran ic avg i(vddc) from=2n to=5n
    let p_psc = -ip*$vsup*1000
    let p_conv = -ic*$vsup*1000
    set p_psc = "$&p_psc"
    set p_conv = "$&p_conv"
  else
    set ok_b = "$&ok"
    set release_div3 = "$&release"
    set release_cmos3 = "$&release_cmos"
  end
end
end

* sweep the input frequency upwards for each modulus until a point fails,
* in 0.1 GHz steps only from 4.3 to 4.6 GHz to keep the run short
foreach mode 0 1
  let ratio = 2 + $mode
  set ratio = "$&ratio"
  set best = 0
  set going = 1
  foreach f 3.2e9 4.0e9 4.3e9 4.4e9 4.5e9 4.6e9 5.0e9
    if $going > 0.5
    alterparam fin=$f
    alterparam mcv=$mode
    reset
    let tstop = $trel + 24/$f
    tran 5p $&tstop 0 5p

    * count output edges after the settling time, then check each period
    let per = 1/$f
    let tsettle = $trel + 6*per
    let vo = v(out)
    let npts = length(vo)
    let hi = vo gt $vmid
    let up = (hi[1,npts-1] - hi[0,npts-2]) gt 0.5
    let tv = time
    let late = tv[1,npts-1] gt tsettle
    let x = up*late
    let edges = floor(mean(x)*length(x) + 0.5)
    let need = floor(15/$ratio) + 1
    let good = edges ge need
    if good > 0.5
      let k = 1
      let tprev = 0
      meas tran tprev when v(out)=$vmid rise=1 td=$&tsettle
      while k < need
        let k = k + 1
        set kk = "$&k"
        let tk = 0
        meas tran tk when v(out)=$vmid rise=$kk td=$&tsettle
        let err = abs((tk - tprev)/per - $ratio)
        if err > 0.25
          let good = 0
        end
        let tprev = tk
      end
    end
    let fghz = $f/1e9
    echo "run: $&fghz GHz, mc = $mode, edges $&edges, pass $&good"
    if good > 0.5
      set best = $f
    else
      set going = 0
    end
    end
  end
  let fmax = $best/1e9
  if $mode = 0
    set fmax2 = "$&fmax"
  else
    set fmax3 = "$&fmax"
  end
end

echo "fmax_div2_ghz = $fmax2"
echo "fmax_div3_ghz = $fmax3"
if $ok_a > 0.5
  echo "swing_mv = $swing"
  echo "clk_to_out_ps = $clk_to_out"
  echo "out_to_cmos_ps = $out_to_cmos"
  echo "release_div2_ps = $release_div2"
  echo "prescaler_power_mw = $p_psc"
  echo "cml2cmos_power_mw = $p_conv"
else
  echo "error: the 3.875 GHz divide-by-2 run lost an edge"
end
if $ok_b > 0.5
  echo "release_div3_ps = $release_div3"
  echo "release_cmos_ps = $release_cmos3"
else
  echo "error: the 3.875 GHz divide-by-3 run lost an edge"
end

* log the CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
