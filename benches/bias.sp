Bias generator testbench: trim sweep with stand-in core devices
.include spice/lna_bias.spice

vdd vdd 0 {vdd}
vsense vdd vdd_bias 0
iref vdd iref 100u

* trim pins, set per code in the sweep through 1 kohm as in the macro's benches
vtrim3 drive3 0 0
vtrim2 drive2 0 0
vtrim1 drive1 0 0
vtrim0 drive0 0 0
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

xbias iref trim3 trim2 trim1 trim0 vg1 vg3 vg2 vcas output2 bleed vgb vbt vdd_bias 0 lna_bias

* common gate
rgate1 vg1 gate1 10k
xm1 drain1 gate1 source1 0 sg13_lv_nmos w=40u l=0.13u ng=20
rsource1 source1 0 0.55
vdrain1 drain1 0 1.0

* boost
rgate3 vg3 gate3 10k
xm3 drain3 gate3 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
vdrain3 drain3 0 1.0

* canceller, its cascode and the RL2 units, with the bleed into the cascode source
rgate2 vg2 gate2 10k
xm2 drain2 gate2 source2 0 sg13_lv_nmos w=200u l=0.13u ng=100
vsource2 source2 0 0
xm2c output2 vcas drain2 0 sg13_lv_nmos w=200u l=0.13u ng=100
vload2 vdd load2 0
xrl2a load2 output2 0 rsil w=1.5u l=78u b=0
xrl2b load2 output2 0 rsil w=1.5u l=78u b=0
xrl2c load2 output2 0 rsil w=1.5u l=78u b=0
vbleed bleed drain2 0

* one follower with its tail
rgatef vgb gatef 10k
vfollower vdd drainf 0
xfollower drainf gatef out 0 sg13_lv_nmos w=48u l=0.13u ng=24
rgatet vbt gatet 10k
xtail out gatet 0 0 sg13_lv_nmos w=40u l=0.26u ng=20

.control
op
let supply = v(vdd)

* loop values live in the const plot, so they outlast each op
setplot const
let supply = op1.supply
let code = 0
let current1 = vector(16) * 0
let current3 = vector(16) * 0
let current2 = vector(16) * 0
let bleed_current = vector(16) * 0
let drain2_voltage = vector(16) * 0
let output2_voltage = vector(16) * 0
let worst_margin = 1
let mid_supply = 0
let mid_vcas = 0
let mid_vgb = 0
let mid_vbt = 0
let mid_out = 0
let mid_tail = 0
let open1 = 0
let open3 = 0
let open2 = 0
let cell_currents = vector(3) * 0
let level_index = 0
setplot op1
set worst_device = none
set worst_code = none

* devices that must stay saturated at every code
* xbias.xpfollower is left out because it leaves saturation where vgb rests just below vdd
set nmos_devices = ( xm1 xm3 xm2 xm2c xfollower xtail xbias.xm1rep xbias.xm3rep xbias.xm2rep xbias.xm2crep xbias.xnfix1 xbias.xnfixed1 xbias.xnshift1 xbias.xnsink1 xbias.xtailrep xbias.xcasrep xbias.xfolrep )
set pmos_devices = ( xbias.xpfeed1 xbias.xpfeed3 xbias.xpfeed2 xbias.xshift1 xbias.xshift3 xbias.xshift2 xbias.xpbleed xbias.xptail xbias.xpcas )

* trim sweep
while code < 16
  let level0 = (code - 2 * floor(code / 2)) * supply
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * supply
  let level3 = floor(code / 8) * supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  op
  let current1[code] = -i(vdrain1)
  let current3[code] = -i(vdrain3)
  let current2[code] = i(vsource2)
  let bleed_current[code] = i(vbleed)
  let drain2_voltage[code] = v(drain2)
  let output2_voltage[code] = v(output2)
  foreach device $nmos_devices
    let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
    if margin < worst_margin
      let worst_margin = margin
      set worst_device = $device
      set worst_code = "$&code"
    end
  end
  foreach device $pmos_devices
    let margin = @n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss]
    if margin < worst_margin
      let worst_margin = margin
      set worst_device = $device
      set worst_code = "$&code"
    end
  end
  let code = code + 1
end

* constant-gm cell against the supply
foreach level 1.14 1.2 1.26
  alter vdd dc = $level
  op
  let cell_currents[level_index] = @n.xbias.xcn1.nsg13_lv_nmos[ids]
  let level_index = level_index + 1
end
alter vdd dc = $&supply

* mid-scale operating point
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&supply
op
let mid_supply = i(vsense) + 100u - i(vbleed)
let mid_vcas = v(vcas)
let mid_vgb = v(vgb)
let mid_vbt = v(vbt)
let mid_out = v(out)
let mid_tail = i(vfollower)

* every trim pin open, which the pulls must read as code 8; the drivers are
* left at code 7 behind the open pins, so only the pulls can give code 8
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim3 dc = 0
alter rtrim3 resistance = 1e15
alter rtrim2 resistance = 1e15
alter rtrim1 resistance = 1e15
alter rtrim0 resistance = 1e15
op
let open1 = -i(vdrain1)
let open3 = -i(vdrain3)
let open2 = i(vsource2)


* trim ratio against (3 + code)/11 of mid-scale
let ideal = (vector(16) + 3) / 11
let error1 = abs(current1 / (current1[8] * ideal) - 1)
let error3 = abs(current3 / (current3[8] * ideal) - 1)
let error2 = abs(current2 / (current2[8] * ideal) - 1)
let trim_error = vecmax(error1)
let open_error = abs(open1 / current1[8] - 1)
if abs(open3 / current3[8] - 1) > open_error
  let open_error = abs(open3 / current3[8] - 1)
end
if abs(open2 / current2[8] - 1) > open_error
  let open_error = abs(open2 / current2[8] - 1)
end
if vecmax(error3) > trim_error
  let trim_error = vecmax(error3)
end
if vecmax(error2) > trim_error
  let trim_error = vecmax(error2)
end

if vecmin(cell_currents) > 0 and vecmin(current1) > 0 and vecmin(current3) > 0 and vecmin(current2) > 0 and mid_supply > 0 and open1 > 0 and open3 > 0 and open2 > 0
  let i_m1_code0 = current1[0] * 1e3
  let i_m1_code8 = current1[8] * 1e3
  let i_m1_code15 = current1[15] * 1e3
  let i_m3_code0 = current3[0] * 1e3
  let i_m3_code8 = current3[8] * 1e3
  let i_m3_code15 = current3[15] * 1e3
  let i_m2_code0 = current2[0] * 1e3
  let i_m2_code8 = current2[8] * 1e3
  let i_m2_code15 = current2[15] * 1e3
  let trim_error_pct = 100 * trim_error
  let i_bleed_code8 = bleed_current[8] * 1e3
  let i_bleed_code15 = bleed_current[15] * 1e3
  let bleed_share_pct = 100 * bleed_current[8] / current2[8]
  let d2_code0 = output2_voltage[0]
  let d2_code8 = output2_voltage[8]
  let d2_code15 = output2_voltage[15]
  let m2_vds_code0 = drain2_voltage[0]
  let m2_vds_code8 = drain2_voltage[8]
  let m2_vds_code15 = drain2_voltage[15]
  let vcas_v = mid_vcas
  let vgb_v = mid_vgb
  let vbt_v = mid_vbt
  let follower_out_v = mid_out
  let i_tail_ma = mid_tail * 1e3
  let bias_supply_ma = mid_supply * 1e3
  let sat_margin_min_mv = worst_margin * 1e3
  let i_m1_open = open1 * 1e3
  let i_m3_open = open3 * 1e3
  let i_m2_open = open2 * 1e3
  let open_pins_error_pct = 100 * open_error
  let cell_ua = cell_currents[1] * 1e6
  let cell_supply_pct = 100 * (vecmax(cell_currents) - vecmin(cell_currents)) / cell_currents[1]
  print cell_ua cell_supply_pct
  print i_m1_code0 i_m1_code8 i_m1_code15
  print i_m3_code0 i_m3_code8 i_m3_code15
  print i_m2_code0 i_m2_code8 i_m2_code15
  print trim_error_pct
  print i_bleed_code8 i_bleed_code15 bleed_share_pct
  print d2_code0 d2_code8 d2_code15
  print m2_vds_code0 m2_vds_code8 m2_vds_code15
  print vcas_v vgb_v vbt_v
  print follower_out_v i_tail_ma
  print bias_supply_ma sat_margin_min_mv
  print i_m1_open i_m3_open i_m2_open open_pins_error_pct
  echo "lowest saturation margin in $worst_device at code $worst_code"
else
  echo "error: a current is missing or zero, no figures printed"
end
.endc
.end
