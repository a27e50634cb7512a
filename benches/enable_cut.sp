pitch-lift enable cut during a conversion, then the next code
.include ../analog/pitch_lift.spice
.include sar_ctrl.inc

* the first conversion after enable reaches cycle 8 at 1.094 ms, and its drdy would come at 1.281 ms
.param ten=100u tcut=1.12m trestore=1.3m
.param vin_dc={94.5/256*vref}
.csparam vdd_c={vdd} vref_c={vref} vin_c={vin_dc} tcut_c={tcut} trestore_c={trestore}

* supplies ramped from zero, so that no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
vvref vref 0 pwl(0 0 20u {vref})
vclk clk 0 pulse(0 {vdd} 0 10n 10n 31.24u 62.5u)
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {tcut} {vdd} {tcut+10n} 0 {trestore} 0 {trestore+10n} {vdd})
ren en_src en 5k
vvin vin_src 0 {vin_dc}
rvin vin_src vin 1k

xdut vdd 0 vref vin en cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 cmp pitch_lift
ccmp_load cmp 0 10f

* more newton iterations at a time point before its step is cut
.option itl4=100

xlogic cmp en clk cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 drdy sar_ctrl_logic

.control
set num_threads=1
save v(drdy) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
let tstop = trestore_c + 1.25e-3
tran 1u $&tstop 0 5u uic

* drdy pulses: none may come between the cut and the next code, 1.169 ms after enable returns
let half = vdd_c/2
let count = length(time)
let high = v(drdy) gt half
let rises = high[1,count-1] and not high[0,count-2]
let moment = time[1,count-1]
let window = (moment gt tcut_c) and (moment lt trestore_c + 1.0e-3)
let cut_drdy = mean(rises and window)*(count-1)
let next_drdy = mean(rises and (moment gt trestore_c))*(count-1)
echo "cut_drdy = $&cut_drdy"
echo "next_drdy = $&next_drdy"

* the next code, read 5 us into its drdy pulse
let next_error_lsb = 256
if next_drdy ge 1
  let tfrom = trestore_c
  meas tran tready when v(drdy)=$&half rise=1 td=$&tfrom
  let tread = tready + 5e-6
  meas tran d7 find v(o7) at=$&tread
  meas tran d6 find v(o6) at=$&tread
  meas tran d5 find v(o5) at=$&tread
  meas tran d4 find v(o4) at=$&tread
  meas tran d3 find v(o3) at=$&tread
  meas tran d2 find v(o2) at=$&tread
  meas tran d1 find v(o1) at=$&tread
  meas tran d0 find v(o0) at=$&tread
  let code = 128*(d7 gt half) + 64*(d6 gt half) + 32*(d5 gt half) + 16*(d4 gt half)
  let code = code + 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
  let ideal = floor(vin_c/vref_c*256)
  let next_error_lsb = abs(code - ideal)
  let next_ms = (tready - trestore_c)*1e3
  echo "next_code = $&code"
  echo "next_code_ms = $&next_ms"
end
echo "next_error_lsb = $&next_error_lsb"
.endc
.end
