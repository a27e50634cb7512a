core decision on a small input after a preset cycle of the other sign
.include ../analog/reference.spice
.include ../analog/core.spice

* the expected decision and the preset's sign are taken about vos, so that a small input can be
* set beyond a measured offset
.param vcm=0.5 vid=0.002 vos=0
.param vpre={vid >= vos ? -0.05 : 0.05}
.param tpre=130u tmeas=192.5u thalf=31.25u tedge=5n
* maximum timestep of 40 ns, 20 ns at the fast corner's 1.1 V, where longer steps stopped
* ngspice at the latch's decision (1 of 15 offset samples at 30 ns and at 40 ns, 4 of 15 at 50 ns)
.param tmax={vdd > 1.05 ? 20n : 40n}
.csparam vdd_c={vdd} vid_c={vid} vos_c={vos} tmeas_c={tmeas} tmax_c={tmax}

* supply ramped from zero with the reference enabled, so no operating point is needed
* the reference starts on the ramp and settles within about 90 us at the slow corner, before the
* preset cycle; with the preset at 250 us the decision times at ss and ff were the same within 5 ns
vdd VDD 0 pwl(0 0 20u {vdd})
xdut VDD 0 CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE core
xreference VDD 0 VDD ISRC_CORE ISNK_CORE ISRC_DAC ISNK_DAC reference

* the dac's share of the reference, as its diodes load it
xdac_src ISRC_DAC ISRC_DAC 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xdac_snk ISNK_DAC ISNK_DAC VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u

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
save v(CMP) v(CMP_CLKB) v(xdut.VAAB) v(xdut.RELEASE) v(xdut.SHIFTP) v(xdut.SHIFTN)
+ v(xdut.xcomparator.LATCHP) v(xdut.xcomparator.LATCHN) v(xdut.xcomparator.TAIL) i(vdd)
let tstop = tmeas_c + 33.5e-6
tran 10n $&tstop 0 $&tmax_c uic

let vdd_v = vdd_c
let tmeas = tmeas_c
let tend = tmeas + 31e-6
let tpre_end = tmeas - 31.5e-6
meas tran cmp_pre find v(CMP) at=$&tpre_end
meas tran cmp_end find v(CMP) at=tend
let want = vid_c gt vos_c
let got = cmp_end gt vdd_v/2
let before = cmp_pre gt vdd_v/2
let wrong = (got ne want) | (got eq before)
echo "wrong = $&wrong"

let delay_us = 1000
let vaab_v = 0
if got ne before
  meas tran tdec when v(CMP)=$&vdd_v/2 td=$&tmeas cross=1
  let delay_us = (tdec - tmeas)*1e6
  meas tran vaab_dec find v(xdut.VAAB) at=$&tdec
  let vaab_v = vaab_dec
end
echo "delay_us = $&delay_us"
echo "vaab_v = $&vaab_v"

* precharge release, RELEASE at half of VAAB
let headroom = v(xdut.RELEASE) - v(xdut.VAAB)/2
let release_us = 1000
let latch_p_release_v = 0
let latch_n_release_v = 0
let tfrom = tmeas
meas tran headroom_end find headroom at=tend
if headroom_end gt 0
  meas tran trel when headroom=0 td=$&tmeas rise=1
  let release_us = (trel - tmeas)*1e6
  let tfrom = trel
  meas tran lp_rel find v(xdut.xcomparator.LATCHP) at=$&trel
  meas tran ln_rel find v(xdut.xcomparator.LATCHN) at=$&trel
  meas tran vaab_rel find v(xdut.VAAB) at=$&trel
  let latch_p_release_v = lp_rel
  let latch_n_release_v = ln_rel
  echo "vaab_release_v = $&vaab_rel"
end
echo "release_us = $&release_us"
echo "latch_p_release_v = $&latch_p_release_v"
echo "latch_n_release_v = $&latch_n_release_v"

* input pair at the latch's common-mode plateau, when the outputs part by 0.1 V
let split = abs(v(xdut.xcomparator.LATCHP) - v(xdut.xcomparator.LATCHN))
meas tran split_end find split at=tend
let pair_vds_v = 0
if split_end gt 0.1
  meas tran tsplit when split=0.1 td=$&tfrom rise=1
  meas tran lp_split find v(xdut.xcomparator.LATCHP) at=$&tsplit
  meas tran ln_split find v(xdut.xcomparator.LATCHN) at=$&tsplit
  meas tran tail_split find v(xdut.xcomparator.TAIL) at=$&tsplit
  let pair_vds_v = (lp_split + ln_split)/2 - tail_split
end
echo "pair_vds_v = $&pair_vds_v"

* shifter settling to 10 mV of the level held later in the cycle, up to the latch parting
let tstop = tend
if split_end gt 0.1
  let tstop = tsplit
end
meas tran sp_end find v(xdut.SHIFTP) at=tend
meas tran sn_end find v(xdut.SHIFTN) at=tend
let gap = abs(v(xdut.SHIFTP) - sp_end)
let gap_n = abs(v(xdut.SHIFTN) - sn_end)
let gap = (gap gt gap_n)*gap + (gap le gap_n)*gap_n
meas tran gap_max max gap from=$&tmeas to=$&tstop
meas tran gap_stop find gap at=$&tstop
let shifter_settle_us = 0
if gap_stop ge 0.01
  let shifter_settle_us = (tstop - tmeas)*1e6
else
  if gap_max gt 0.01
    meas tran tset when gap=0.01 fall=last from=$&tmeas to=$&tstop
    let shifter_settle_us = (tset - tmeas)*1e6
  end
end
echo "shifter_settle_us = $&shifter_settle_us"

meas tran ivdd_avg avg i(vdd) from=$&tmeas to=$&tend
let ivdd_na = -ivdd_avg*1e9
echo "ivdd_na = $&ivdd_na"
.endc
.end
