* joist-lna start-up: bias currents after a fast and a slow supply ramp against their DC values, codes 0, 8 and 15
.include ../spice/lna.spice
.include ../spice/input_mim.spice
.include ../spice/board.spice

.param ramp=10n code=8

xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna

* supply, IREF and the trim pins ramp together, the DC operating point takes the dc values
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc 100u pwl(0 0 {ramp} 100u)

* trim pins follow the supply through 1k, one bit of the code each
et3 tsrc3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 tsrc2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 tsrc1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 tsrc0 0 vdd 0 {code-2*floor(code/2)}
rt3 tsrc3 trim3 1k
rt2 tsrc2 trim2 1k
rt1 tsrc1 trim1 1k
rt0 tsrc0 trim0 1k

* quiet 50 ohm source through the board filter
rs src 0 50
xfilt src rfin board_filter
xdown rfin downbond

cmixp outp 0 150f
cmixn outn 0 150f

.control
* loop values live in the const plot, so they outlast each run
setplot const
foreach code 0 8 15
  alterparam code = $code
  reset

  * M1 and M2 are read at the spirals above them, because the extracted core
  * is renumbered, and M3 at its replica in the bias block.
  save vdd i(l.xdut.xsh1.xl.l1) i(l.xdut.xsh2.xl.l1) @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]
  save @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
  save @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids]

  * DC values at the code
  op
  let cell_now = @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]
  let start_now = @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
  let m1_now = abs(i(l.xdut.xsh1.xl.l1))
  let m3_now = @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids]
  let m2_now = abs(i(l.xdut.xsh2.xl.l1)) + @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]
  set dcplot = $curplot
  setplot const
  let supply = {$dcplot}.vdd
  let cell_dc = {$dcplot}.cell_now
  let m1_dc = {$dcplot}.m1_now
  let m3_dc = {$dcplot}.m3_now
  let m2_dc = {$dcplot}.m2_now
  let value = cell_dc * 1e6
  echo "cell_code{$code}_ua = $&value"
  let value = 100 * abs({$dcplot}.start_now) / cell_dc
  echo "start_leak_code{$code}_pct = $&value"

  * The dc values go to zero, because the transient would start from them.
  alter vsup dc = 0
  alter iref dc = 0

  * Read 2 us after the end of each ramp. The ramps are changed by alter, not
  * by alterparam, because a reset reloads the kit's models and costs seconds.
  * The steps of 5 ns and 5 us only cap the step size, and the start-up itself
  * is resolved by the truncation error control (1 ns and 1 us read the same
  * to 0.003% at tt and ss_cold).
  let ramp_index = 0
  foreach ramp 1e-8 1e-3
    alter @vsup[pwl] = [ 0 0 $ramp $&supply ]
    alter @iref[pwl] = [ 0 0 $ramp 1e-4 ]
    if ramp_index = 0
      tran 5n 2.02u
      let read = 2.01u
      set speed = fast
    else
      tran 5u 1.003m
      let read = 1.002m
      set speed = slow
    end
    meas tran cell_read find @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids] at=$&read
    meas tran start_read find @n.xdut.xbias.xstart.nsg13_lv_nmos[ids] at=$&read
    meas tran m1_read find i(l.xdut.xsh1.xl.l1) at=$&read
    meas tran m3_read find @n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids] at=$&read
    meas tran m2_read find i(l.xdut.xsh2.xl.l1) at=$&read
    meas tran bleed_read find @n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids] at=$&read
    let cell_pct = 100 * cell_read / cell_dc
    let m1_pct = 100 * abs(m1_read) / m1_dc
    let m3_pct = 100 * m3_read / m3_dc
    let m2_pct = 100 * (abs(m2_read) + bleed_read) / m2_dc
    let start_na = start_read * 1e9
    echo "cell_{$speed}_code{$code}_pct = $&cell_pct"
    echo "m1_{$speed}_code{$code}_pct = $&m1_pct"
    echo "m3_{$speed}_code{$code}_pct = $&m3_pct"
    echo "m2_{$speed}_code{$code}_pct = $&m2_pct"
    echo "start_{$speed}_code{$code}_na = $&start_na"
    setplot const
    let ramp_index = ramp_index + 1
  end
end
.endc
.end
