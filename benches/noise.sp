comparator input noise at the precharge release, an estimate from .noise
.include ../analog/reference.spice
.include ../analog/shifter.spice
.include ../analog/comparator.spice

* release values and integration time from the decision bench at vcm 0.5, typical corner
.param vaab=1.9413 latch_p=1.9409 latch_n=1.9408 vcm=0.5 tint=3.11u
.param fconv=1k
.csparam tint_c={tint} fconv_c={fconv}

vdd VDD 0 {vdd}
vaab VAAB 0 {vaab}

* reference started by a supply ramp, because .op can leave it in its near-zero state
* (seen at ss 0.9 V 0 C). It feeds copies of the core's bias diodes, and the bias sources
* below are set to the currents that it settles at.
vrefdd REFDD 0 pwl(0 0 20u {vdd})
xreference REFDD 0 REFDD ISRC_REF ISNK_REF ISRC_DAC ISNK_DAC reference
xdac_src ISRC_DAC ISRC_DAC 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xdac_snk ISNK_DAC ISNK_DAC REFDD REFDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
vsrc ISRC_REF SRC_LOAD 0
xlnb1 SRC_LOAD SRC_LOAD 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnb2 SRC_LOAD SRC_LOAD 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsnk SNK_LOAD ISNK_REF 0
xlpb1 SNK_LOAD SNK_LOAD VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb2 SNK_LOAD SNK_LOAD VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core bias, 10 nA each until the reference has been run
isrc 0 ISRC_CORE 10n
isnk ISNK_CORE 0 10n

* bias diodes and hold capacitor retyped from the core, which also holds the booster
xnb1 ISRC_CORE ISRC_CORE 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2 ISRC_CORE ISRC_CORE 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb1 ISNK_CORE ISNK_CORE VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2 ISNK_CORE ISNK_CORE VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xch ISNK_CORE VAAB cap_cmim w=5u l=5u

* clock low, precharge off
xshifter VAAB 0 INP INN SHIFTP SHIFTN ISNK_CORE shifter
xcomparator VDD 0 VAAB 0 VAAB SHIFTP SHIFTN ISRC_CORE CMP comparator

* latch outputs held at their release values
* the sources name the flattened inner nets, so the comparator is used as drawn
vlatchp xcomparator.LATCHP 0 {latch_p}
vlatchn xcomparator.LATCHN 0 {latch_n}

* difference of the held currents, 1 V per uA
hlatchp SENSEP 0 vlatchp 1meg
hlatchn SENSEN 0 vlatchn 1meg

* top plates through the array's source resistance
vinp SRCP 0 dc {vcm} ac 1
vinn SRCN 0 dc {vcm}
rinp SRCP INP 100k
rinn SRCN INN 100k
cinp INP 0 1.6p
cinn INN 0 1.6p

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
option noinit

* reference settled from the ramp, within 1% over the last 50 us
tran 1u 300u
meas tran src_early find i(vsrc) at=250u
meas tran src_late find i(vsrc) at=300u
meas tran snk_late find i(vsnk) at=300u
let isrc_na = src_late*1e9
let isnk_na = snk_late*1e9
echo "isrc_na = $&isrc_na"
echo "isnk_na = $&isnk_na"
if (isrc_na lt 2) or (isnk_na lt 2) or (abs(src_late/src_early - 1) gt 0.01)
  echo "error: reference at $&isrc_na and $&isnk_na nA, not settled"
  quit 1
end
alter isrc dc = $&src_late
alter isnk dc = $&snk_late

op
let tail_na = -(i(vlatchp) + i(vlatchn))*1e9
let imbalance = abs(i(vlatchp) - i(vlatchn))/tail_na*1e9
let gm = @n.xcomparator.xap1.nsg13_hv_nmos[gm] + @n.xcomparator.xap2.nsg13_hv_nmos[gm]
let gm = gm + @n.xcomparator.xap3.nsg13_hv_nmos[gm] + @n.xcomparator.xap4.nsg13_hv_nmos[gm]
let gm_us = gm*1e6
echo "tail_na = $&tail_na"
echo "gm_us = $&gm_us"

* a zero-current reference or a tilted pair makes the figures meaningless
if (tail_na lt 10) or (tail_na gt 90) or (imbalance gt 0.1)
  echo "error: pair current $&tail_na nA, imbalance $&imbalance, out of range"
  quit 1
end

* noise above 1/(2 tint) is averaged out by the latch's integration; noise below the
* conversion rate moves all trials of one conversion together, like an offset
let fhigh = 1/(2*tint_c)
let band_khz = fhigh/1e3
echo "band_khz = $&band_khz"
noise v(SENSEP,SENSEN) vinp lin 400 $&fconv_c $&fhigh 1

* refer by the low-frequency gain, the gain that the held input difference sees
setplot noise2
let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let gain_edge = noise1.onoise_spectrum[399]/noise1.inoise_spectrum[399]
let shifter_gain = gain/(op1.gm*1e6)
let gain_edge_pct = 100*gain_edge/gain
echo "shifter_gain = $&shifter_gain"
echo "gain_edge_pct = $&gain_edge_pct"

* a rail held too low starves the followers
if (shifter_gain lt 0.8) or (shifter_gain gt 1.05)
  echo "error: shifter gain $&shifter_gain, rail or bias out of range"
  quit 1
end

* contributions from ngspice's input-referred totals
* the device totals carry a trailing space in their names, and their output-referred
* twins do not add up to onoise_total for the kit's compiled models, so the input-referred
* ones are used
let total = inoise_total^2
let shifter = 0
foreach device xfp1.nsg13_hv_pmos xfp2.nsg13_hv_pmos xfn1.nsg13_hv_pmos xfn2.nsg13_hv_pmos
  let shifter = shifter + "inoise_total_n.xshifter.$device "^2
end
foreach device xsp1.nsg13_hv_pmos xsp2.nsg13_hv_pmos xsp3.nsg13_hv_pmos
  let shifter = shifter + "inoise_total_n.xshifter.$device "^2
end
foreach device xsn1.nsg13_hv_pmos xsn2.nsg13_hv_pmos xsn3.nsg13_hv_pmos
  let shifter = shifter + "inoise_total_n.xshifter.$device "^2
end
let pair = 0
foreach device xap1.nsg13_hv_nmos xap2.nsg13_hv_nmos xap3.nsg13_hv_nmos xap4.nsg13_hv_nmos
  let pair = pair + "inoise_total_n.xcomparator.$device "^2
end
foreach device xan1.nsg13_hv_nmos xan2.nsg13_hv_nmos xan3.nsg13_hv_nmos xan4.nsg13_hv_nmos
  let pair = pair + "inoise_total_n.xcomparator.$device "^2
end
let plates = inoise_total_rinp^2 + inoise_total_rinn^2
let rest = total - shifter - pair - plates

* a fully-on switch can report negative noise, which would hide in the total
if (shifter le 0) or (pair le 0) or (rest lt -1e-3*total)
  echo "error: negative noise contribution"
  quit 1
end

* ngspice refers each frequency by its own gain, so rescale to the low-frequency gain
* the plates' noise is budgeted with their kT/C, so noise_uv leaves it out
let scale = onoise_total/gain/inoise_total*1e6
let noise_uv = sqrt(total - plates)*scale
let shifter_uv = sqrt(shifter)*scale
let pair_uv = sqrt(pair)*scale
let plates_uv = sqrt(plates)*scale
let other_uv = sqrt(abs(rest))*scale
echo "noise_uv = $&noise_uv"
echo "shifter_uv = $&shifter_uv"
echo "pair_uv = $&pair_uv"
echo "plates_uv = $&plates_uv"
echo "other_uv = $&other_uv"

* slow drift below the conversion rate
* the gain is flat in this band, so ngspice's referral is kept
noise v(SENSEP,SENSEN) vinp dec 20 1 $&fconv_c 1
let drift_uv = sqrt(inoise_total^2 - inoise_total_rinp^2 - inoise_total_rinn^2)*1e6
echo "drift_uv = $&drift_uv"
.endc
.end
