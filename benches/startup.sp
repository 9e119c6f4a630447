* joist-lna start-up: bias currents after a fast and a slow supply ramp against their DC values
.include ../spice/lna.spice
.include ../spice/input_mim.spice
.include ../spice/board.spice

.param ramp=10n

xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna

* supply, IREF and the trim pins ramp together, the DC operating point takes the dc values
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc 100u pwl(0 0 {ramp} 100u)

* mid-scale code 1000
rt3 vdd trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* quiet 50 ohm source through the board filter
rs src 0 50
xfilt src rfin board_filter
xdown rfin downbond

cmixp outp 0 150f
cmixn outn 0 150f

.control
* DC values
op
let cell_dc = @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]
let start_dc = @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
let m1_dc = abs(i(l.xdut.xsh1.xl.l1))
let m3_dc = @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids]
let m2_dc = abs(i(l.xdut.xsh2.xl.l1)) + @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]

* loop values live in the const plot, so they outlast each run
setplot const
let cell_dc = op1.cell_dc
let start_dc = op1.start_dc
let m1_dc = op1.m1_dc
let m3_dc = op1.m3_dc
let m2_dc = op1.m2_dc
let ratios = vector(8) * 0
let start_read = vector(2) * 0
let index = 0

* read 2 us after the end of each ramp
foreach ramp 10n 1m
  alterparam ramp = $ramp
  reset

  * The dc values go to zero, because the transient would start from them.
  alter vsup dc = 0
  alter iref dc = 0

  * M1 and M2 are read at the spirals above them, because the extracted core
  * is renumbered, and M3 at its replica in the bias block.
  save i(l.xdut.xsh1.xl.l1) i(l.xdut.xsh2.xl.l1) @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]
  save @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
  save @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids]
  if index = 0
    tran 1n 2.1u
    let read = 2.01u
  else
    tran 1u 1.003m
    let read = 1.002m
  end
  meas tran cell_read find @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids] at=$&read
  meas tran start_now find @n.xdut.xbias.xstart.nsg13_lv_nmos[ids] at=$&read
  meas tran m1_read find i(l.xdut.xsh1.xl.l1) at=$&read
  meas tran m3_read find @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids] at=$&read
  meas tran m2_read find i(l.xdut.xsh2.xl.l1) at=$&read
  meas tran bleed_read find @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids] at=$&read
  let ratios[4 * index] = cell_read / cell_dc
  let ratios[4 * index + 1] = abs(m1_read) / m1_dc
  let ratios[4 * index + 2] = m3_read / m3_dc
  let ratios[4 * index + 3] = (abs(m2_read) + bleed_read) / m2_dc
  let start_read[index] = start_now
  let index = index + 1
end

setplot const
let cell_fast_pct = 100 * ratios[0]
let m1_fast_pct = 100 * ratios[1]
let m3_fast_pct = 100 * ratios[2]
let m2_fast_pct = 100 * ratios[3]
let cell_slow_pct = 100 * ratios[4]
let m1_slow_pct = 100 * ratios[5]
let m3_slow_pct = 100 * ratios[6]
let m2_slow_pct = 100 * ratios[7]
let startup_min_pct = 100 * vecmin(ratios)
let cell_ua = cell_dc * 1e6
let start_leak_pct = 100 * abs(start_dc) / cell_dc
let start_fast_na = start_read[0] * 1e9
let start_slow_na = start_read[1] * 1e9
print startup_min_pct
print cell_fast_pct m1_fast_pct m3_fast_pct m2_fast_pct
print cell_slow_pct m1_slow_pct m3_slow_pct m2_slow_pct
print cell_ua start_leak_pct start_fast_na start_slow_na
.endc
.end
