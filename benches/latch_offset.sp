HUB-MATCH latch offset bench: input-referred offset of one sense latch by bisection, with its device groups mismatched in turn

.include ../spice/sense_latch.spice

.param common_mode=0.3 difference=0
.param mismatch_input=1 mismatch_cross_p=1 mismatch_cross_n=1 mismatch_rest=1

vdd vsupply 0 {vdd}

* INPUTS
* The inputs are held by the bench, so the kickback onto ML and RML stays out
* of this figure. It is budgeted on its own at 15 mV.
vinp pin_inp 0 {common_mode + difference / 2}
vinn pin_inn 0 {common_mode - difference / 2}
rpin_inp pin_inp inp 200
rpin_inn pin_inn inn 200

* CONTROLS
* HOLD clears the SR latch before SAE rises, so every run starts from MATCH low.
vhold pin_hold 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vholdb pin_holdb 0 pwl(0 0 0.5n 0 0.6n {vdd})
vsae pin_sae 0 pwl(0 0 1n 0 1.1n {vdd})
rpin_hold pin_hold hold 200
rpin_holdb pin_holdb holdb 200
rpin_sae pin_sae sae 200

xlatch inp inn sae hold holdb match0 vsupply vsupply 0 sense_latch
+ mismatch_input={mismatch_input} mismatch_cross_p={mismatch_cross_p}
+ mismatch_cross_n={mismatch_cross_n} mismatch_rest={mismatch_rest}

* NEXT STAGE
* MATCH runs 30 um to the encoder at 0.15 fF/um. There it drives three gates,
* which stand here as the mapped encoder has them for MATCH0 with the other
* entries missing. The rest of the encoder costs 15 times the run time and
* loads MATCH no further.
xwire_match0 match0 0 cparasitic c=4.5f
xfirst_four any_low 0 match0 0 0 vsupply 0 sg13g2_nor4_1
xlowest_one lowest_one 0 match0 0 vsupply 0 sg13g2_nor3_1
xlowest_zero lowest_zero 0 0 match0 vsupply 0 sg13g2_a21oi_1

.control
set num_threads=1
save match0 vsupply

* GROUPS AND COMMON MODES
* A group of 1 keeps the mismatch that this run's seed draws for its devices, and 0 holds them nominal.
* The case none must come out alike in every sample, and again must repeat all, or the mismatch
* did not hold across the resets.
compose group_input values 1 1 0 0 0 0 1
compose group_cross_p values 1 0 1 0 0 0 1
compose group_cross_n values 1 0 0 1 0 0 1
compose group_rest values 1 0 0 0 1 0 1
let range = 0.08
let steps = 11
let group = 0

foreach name all input cross_p cross_n rest none again
  let input = group_input[group]
  let cross_p = group_cross_p[group]
  let cross_n = group_cross_n[group]
  let rest = group_rest[group]
  alterparam mismatch_input = $&input
  alterparam mismatch_cross_p = $&cross_p
  alterparam mismatch_cross_n = $&cross_n
  alterparam mismatch_rest = $&rest

  foreach level 250 300 450
    let low = -range
    let high = range
    let common_mode = $level / 1000
    alterparam common_mode = $&common_mode

    * ENDS OF THE RANGE
    * An end that decides the wrong way voids the run, since the bisection would then report the end.
    foreach end -1 1
      let difference = $end * range
      alterparam difference = $&difference
      reset
      tran 10p 3n
      let decided = v(match0)[length(v(match0)) - 1]
      set above = 0
      if decided > v(vsupply)[0] / 2
        set above = 1
      end
      destroy $curplot
      setplot const
      if $above * 2 - 1 ne $end
        echo "Error: the offset of case $name at $level mV lies outside +-$&range V"
      end
    end

    * BISECTION
    repeat $&steps
      let middle = (low + high) / 2
      alterparam difference = $&middle
      reset
      tran 10p 3n
      let decided = v(match0)[length(v(match0)) - 1]
      set above = 0
      if decided > v(vsupply)[0] / 2
        set above = 1
      end
      destroy $curplot
      setplot const
      if $above > 0
        let high = middle
      else
        let low = middle
      end
    end
    let offset = 1000 * (low + high) / 2
    echo "offset_{$name}_{$level}_mv = $&offset"
  end
  let group = group + 1
end
.endc

.end
