core input offset by binary search on the decision, a preset cycle in each step
.include ../analog/core.spice

.param vcm=0.5 vid=0
.param vpre={vid >= 0 ? -0.05 : 0.05}
.param tpre=5u tmeas=67.5u thalf=31.25u tedge=5n
.csparam vdd_c={vdd}

vdd VDD 0 {vdd}
xdut VDD 0 CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE core

* bias as the reference delivers it
isrc VDD ISRC_CORE 10n
isnk ISNK_CORE 0 10n

* clock from a logic cell
vclk CLKS 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {tpre+thalf} 0 {tpre+thalf+tedge} {vdd}
+ {tmeas} {vdd} {tmeas+tedge} 0 {tmeas+thalf} 0 {tmeas+thalf+tedge} {vdd})
rclk CLKS CMP_CLKB 5k

* reference and top plates through the array's source resistance
vinp SRCP 0 pwl(0 {vcm+vpre/2} {tmeas-20u} {vcm+vpre/2} {tmeas-19.9u} {vcm+vid/2})
vinn SRCN 0 pwl(0 {vcm-vpre/2} {tmeas-20u} {vcm-vpre/2} {tmeas-19.9u} {vcm-vid/2})
rinp SRCP INP 100k
rinn SRCN INN 100k
cinp INP 0 1.6p
cinn INN 0 1.6p
ccmp CMP 0 10f

.control
set num_threads=1
save v(CMP)
let low = -0.03
let high = 0.03
let step = 0
while step lt 10
  let middle = (low + high)/2
  alterparam vid = $&middle
  reset
  tran 10n 99u 0 20n
  meas tran cmp_end find v(CMP) at=98.5u
  set decided = "$&cmp_end"
  setplot const
  destroy all
  if $decided gt vdd_c/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vos_mv = (low + high)/2*1000
echo "vos_mv = $&vos_mv"
.endc
.end
