* cmp: trips, hysteresis, delay, held input, window, noise and current of the comparator
Xdut in ibias out outb vdd 0 comparator
Vdd vdd 0 {vdd}

* bias of one stage-2 unit, I_ref/256, drawn from the supply
.param i_ref=50u
Ibias vdd ibias {i_ref/256}

* summing node: 1 pF and a current into IN that follows v(drive) at 1 nA per volt
Cin in 0 1p
Gin 0 in drive 0 1n
Vdrive drive 0 dc -100 pwl(0 -100 20u -100 50u -40 450u 40 480u 100 500u 100 530u 40 930u -40 960u -100 980u -100)

* 1 in a mismatch sample, whose rows judge the offset alone
Vsample sample 0 {MC_MM_SWITCH}

* opens the hysteresis loop for the noise analysis only. OUTB is held low, so the
* nfet switch is off, because the kit gives a fully-on nfet_g5v0d10v5 negative
* thermal noise.
Vforce force 0 0
Rforce outb force 1e12

.option klu
* The default reltol accepted a false operating point at ss, 27 C, with the tail
* at 0.07 V, and an initial state found that way spoils every measurement after it.
.option reltol=1e-6
.nodeset v(xdut.tail)=0.5 v(xdut.a)=2 v(xdut.b)=0.6 v(in)=1.5

.control
* Each analysis opens a plot of its own, so figures cross analyses as variables. A
* reset before each later analysis starts its operating point as the first one's
* started: at ss, 27 C one that began from the last held state diverged on the way
* through a resistor model.

* up and down sweeps, 0.2 nA/us through -40 to 40 nA, each from a large overdrive
tran 1u 980u
meas tran i_rise_mid find v(drive) when v(out)=1.65 rise=1
meas tran i_rise_top find v(drive) when v(out)=3.0 rise=1
meas tran i_fall_mid find v(drive) when v(out)=1.65 fall=1
meas tran i_fall_low find v(drive) when v(out)=0.3 fall=1
meas tran sweep_in_min min v(in)
meas tran sweep_in_max max v(in)
meas tran iq_low find i(vdd) when v(drive)=0 rise=1
meas tran iq_high find i(vdd) when v(drive)=0 fall=1
let supply = v(vdd)[0]
let sample = v(sample)[0]
wrdata cmp_sweep.txt v(drive) v(out) v(in)
let resolution_na = i_rise_top - i_fall_low
let offset_na = (i_rise_mid + i_fall_mid) / 2
let hysteresis_na = i_rise_mid - i_fall_mid
let i_q_ua = -1e6 * iq_low
if -1e6 * iq_high > i_q_ua
  let i_q_ua = -1e6 * iq_high
end
let lo = offset_na - 100
let hi = offset_na + 100
let band_lo = i_fall_mid - hysteresis_na / 2
let band_step = (i_rise_mid + hysteresis_na / 2 - band_lo) / 4
set supply = "$&supply"
set sample = "$&sample"
set resolution_na = "$&resolution_na"
set offset_na = "$&offset_na"
set hysteresis_na = "$&hysteresis_na"
set i_rise_mid = "$&i_rise_mid"
set i_fall_mid = "$&i_fall_mid"
set i_q_ua = "$&i_q_ua"
set in_min_v = "$&sweep_in_min"
set in_max_v = "$&sweep_in_max"
set lo = "$&lo"
set hi = "$&hi"
set h0 = "$&band_lo"
let band = band_lo + band_step
set h1 = "$&band"
let band = band_lo + 2 * band_step
set h2 = "$&band"
let band = band_lo + 3 * band_step
set h3 = "$&band"
let band = band_lo + 4 * band_step
set h4 = "$&band"

echo "resolution_na = $resolution_na"
echo "offset_na = $offset_na"
echo "hysteresis_na = $hysteresis_na"
echo "i_rise_mid_na = $i_rise_mid"
echo "i_fall_mid_na = $i_fall_mid"
echo "i_q_ua = $i_q_ua"

* The mismatch samples stop here, because their rows judge the offset alone
if $sample < 0.5
* delay: 100 nA below the trip, settled, to 100 nA above, and back
  reset
  alter @vdrive[pwl] = [ 0 $lo 10u $lo 10.01u $hi 20u $hi 20.01u $lo 30u $lo ]
  tran 0.1u 30u
  meas tran t_rise when v(out)=1.65 rise=1 from=10u
  meas tran t_fall when v(out)=1.65 fall=1 from=20u
  meas tran in_settled_low find v(in) at=9.9u
  meas tran in_settled_high find v(in) at=19.9u
  meas tran step_in_min min v(in)
  meas tran step_in_max max v(in)
  let delay_rise_us = (t_rise - 10.01u) * 1e6
  let delay_fall_us = (t_fall - 20.01u) * 1e6
  let delay_us = delay_rise_us
  if delay_fall_us > delay_us
    let delay_us = delay_fall_us
  end
  meas tran t_node when v(in)=v(xdut.rpl) rise=1 from=10u
  meas tran rpl_settled find v(xdut.rpl) at=9.9u
  let node_us = (t_node - 10.01u) * 1e6
  let node_swing = rpl_settled - in_settled_low
  set node_us = "$&node_us"
  set node_swing = "$&node_swing"
  set delay_us = "$&delay_us"
  set delay_rise_us = "$&delay_rise_us"
  set delay_fall_us = "$&delay_fall_us"
  set in_settled_low = "$&in_settled_low"
  set in_settled_high = "$&in_settled_high"
  set step_in_min = "$&step_in_min"
  set step_in_max = "$&step_in_max"

* held input across the trip band, each hold entered from a known state
  reset
  alter @vdrive[pwl] = [ 0u -100 4u -100 4.5u $h0 12u $h0 12.5u 100 16u 100 16.5u $h0 24u $h0 24.5u -100 28u -100 28.5u $h1 36u $h1 36.5u 100 40u 100 40.5u $h1 48u $h1 48.5u -100 52u -100 52.5u $h2 60u $h2 60.5u 100 64u 100 64.5u $h2 72u $h2 72.5u -100 76u -100 76.5u $h3 84u $h3 84.5u 100 88u 100 88.5u $h3 96u $h3 96.5u -100 100u -100 100.5u $h4 108u $h4 108.5u 100 112u 100 112.5u $h4 120u $h4 ]
  tran 0.5u 120u
  let held_rail_v = 0
  foreach t 11.9u 23.9u 35.9u 47.9u 59.9u 71.9u 83.9u 95.9u 107.9u 119.9u
    meas tran held_out find v(out) at=$t
    let rail = held_out
    if $supply - held_out < rail
      let rail = $supply - held_out
    end
    if rail > held_rail_v
      let held_rail_v = rail
    end
  end
  meas tran held_in_min min v(in)
  meas tran held_in_max max v(in)
  set held_rail_v = "$&held_rail_v"
  set held_in_min = "$&held_in_min"
  set held_in_max = "$&held_in_max"

* full-scale imbalance of a stage-1 comparator, 25 uA out of and into IN
  reset
  alter @vdrive[pwl] = [ 0 -100 1u -25000 20u -25000 21u 25000 40u 25000 ]
  tran 0.5u 40u
  meas tran fs_in_low find v(in) at=19.9u
  meas tran fs_in_high find v(in) at=39.9u
  meas tran fs_supply find i(vdd) at=19.9u
  let fs_supply_ua = -1e6 * fs_supply
  set fs_in_low = "$&fs_in_low"
  set fs_in_high = "$&fs_in_high"
  set fs_supply_ua = "$&fs_supply_ua"

* summing node over every analysis
  foreach v $step_in_min $held_in_min $fs_in_low
    if $v < $in_min_v
      set in_min_v = $v
    end
  end
  foreach v $step_in_max $held_in_max $fs_in_high
    if $v > $in_max_v
      set in_max_v = $v
    end
  end

* input-referred noise at the falling trip, where OUTB is low, with the hysteresis
* loop held open by Rforce; ngspice has no noise analysis with KLU
  reset
  option sparse
  alter rforce = 1
  alter @vdrive[dc] = $i_fall_mid
  alter @vdrive[acmag] = 1
  ac dec 1 100 100
  let transfer = abs(v(xdut.b))
  let gain = vecmax(transfer)
  set gain_v_per_na = "$&gain"

* capacitance of the summing node, 1 pF of the bench included, from its reactance
  ac lin 1 10meg 10meg
  let node_c = 1n / (2 * pi * 10meg * vecmax(abs(v(in))))
  let in_cap_pf = (node_c - 1p) * 1e12
  let node_hand_us = node_c * $node_swing / 100n * 1e6
  set in_cap_pf = "$&in_cap_pf"
  set node_hand_us = "$&node_hand_us"
  noise v(xdut.b) vdrive dec 10 100 100meg
  let noise = onoise_total / $gain_v_per_na
  let ratio = $hysteresis_na / noise
  set noise_na = "$&noise"
  set hysteresis_noise_ratio = "$&ratio"

  echo "delay_us = $delay_us"
  echo "delay_rise_us = $delay_rise_us"
  echo "delay_fall_us = $delay_fall_us"
  echo "node_us = $node_us"
  echo "node_hand_us = $node_hand_us"
  echo "in_cap_pf = $in_cap_pf"
  echo "in_settled_low_v = $in_settled_low"
  echo "in_settled_high_v = $in_settled_high"
  echo "held_rail_v = $held_rail_v"
  echo "in_min_v = $in_min_v"
  echo "in_max_v = $in_max_v"
  echo "fs_in_low_v = $fs_in_low"
  echo "fs_in_high_v = $fs_in_high"
  echo "fs_supply_ua = $fs_supply_ua"
  echo "noise_na = $noise_na"
  echo "hysteresis_noise_ratio = $hysteresis_noise_ratio"
  echo "gain_v_per_na = $gain_v_per_na"
end
.endc
.end
