comparator bank alone: production trim of each comparator, then its trip point with all codes applied

* The trim of the plan, on the bank alone: for each comparator, with sense at its bound, a binary
* search finds the lowest signed code whose trip lies above the bound (code k > 0: k pull-up units,
* k < 0: -k pull-down units); the trips of that code and the one below are measured and the nearer
* kept.  Once all four are set, each trip is measured again with every code applied, because the two
* comparators of a pair share their header.  A trip is read by bisection of sense over 50 mV,
* one operating point a step, to 0.2 mV.  trip_error_mv is its distance from the bound.
* The state lives in shell variables, because every op opens a new plot and its vectors.
* trim pins of comparator c0 half_low, c1 half_high, c2 third_low, c3 third_high
vvin vin 0 {vdd}
vsense sense 0 dc 0.6
vmode mode 0 {vdd}
vup0_c0 trim_half_low_up0 0 0
vup1_c0 trim_half_low_up1 0 0
vup2_c0 trim_half_low_up2 0 0
vup3_c0 trim_half_low_up3 0 0
vdown0_c0 trim_half_low_down0 0 0
vdown1_c0 trim_half_low_down1 0 0
vdown2_c0 trim_half_low_down2 0 0
vdown3_c0 trim_half_low_down3 0 0
vup0_c1 trim_half_high_up0 0 0
vup1_c1 trim_half_high_up1 0 0
vup2_c1 trim_half_high_up2 0 0
vup3_c1 trim_half_high_up3 0 0
vdown0_c1 trim_half_high_down0 0 0
vdown1_c1 trim_half_high_down1 0 0
vdown2_c1 trim_half_high_down2 0 0
vdown3_c1 trim_half_high_down3 0 0
vup0_c2 trim_third_low_up0 0 0
vup1_c2 trim_third_low_up1 0 0
vup2_c2 trim_third_low_up2 0 0
vup3_c2 trim_third_low_up3 0 0
vdown0_c2 trim_third_low_down0 0 0
vdown1_c2 trim_third_low_down1 0 0
vdown2_c2 trim_third_low_down2 0 0
vdown3_c2 trim_third_low_down3 0 0
vup0_c3 trim_third_high_up0 0 0
vup1_c3 trim_third_high_up1 0 0
vup2_c3 trim_third_high_up2 0 0
vup3_c3 trim_third_high_up3 0 0
vdown0_c3 trim_third_high_down0 0 0
vdown1_c3 trim_third_high_down1 0 0
vdown2_c3 trim_third_high_down2 0 0
vdown3_c3 trim_third_high_down3 0 0

xbank vin 0 sense mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3
+ comparator_bank

.control
set num_threads=1
save below above vin
op
set vddv = "$&v(vin)"
set code_c0 = 0
set code_c1 = 0
set code_c2 = 0
set code_c3 = 0
* pass 1 searches and sets each code; pass 2 measures every trip with all codes applied
foreach pass 1 2
foreach ci 0 1 2 3
  if $ci = 0
    set modev = $vddv
    set bound = 0.765
    set lowside = 1
    set ccur = $code_c0
  end
  if $ci = 1
    set modev = $vddv
    set bound = 0.795
    set lowside = 0
    set ccur = $code_c1
  end
  if $ci = 2
    set modev = 0
    set bound = 0.505
    set lowside = 1
    set ccur = $code_c2
  end
  if $ci = 3
    set modev = 0
    set bound = 0.535
    set lowside = 0
    set ccur = $code_c3
  end
  alter vmode dc = $modev
  * steps: 0 searches the code, 1 and 2 measure the two neighbouring codes (pass 2: the kept code)
  set lo = -15
  set hi = 16
  set step = 0
  if $pass = 2
    set step = 2
    set cstar = $ccur
  end
  while $step lt 3
    if $step = 0
      let t = floor(($lo + $hi) / 2)
    end
    if $step = 1
      let t = $cstar - 1
    end
    if $step = 2
      let t = $cstar
    end
    let t = t - (t gt 15) * (t - 15) + (t lt -15) * (-15 - t)
    set code = "$&t"
    let cu = ($code + abs($code)) / 2
    let cd = (abs($code) - $code) / 2
    let pin = (floor(cu / 1) - 2 * floor(cu / 2)) * $vddv
    alter vup0_c$ci dc = $&pin
    let pin = (floor(cu / 2) - 2 * floor(cu / 4)) * $vddv
    alter vup1_c$ci dc = $&pin
    let pin = (floor(cu / 4) - 2 * floor(cu / 8)) * $vddv
    alter vup2_c$ci dc = $&pin
    let pin = (floor(cu / 8) - 2 * floor(cu / 16)) * $vddv
    alter vup3_c$ci dc = $&pin
    let pin = (floor(cd / 1) - 2 * floor(cd / 2)) * $vddv
    alter vdown0_c$ci dc = $&pin
    let pin = (floor(cd / 2) - 2 * floor(cd / 4)) * $vddv
    alter vdown1_c$ci dc = $&pin
    let pin = (floor(cd / 4) - 2 * floor(cd / 8)) * $vddv
    alter vdown2_c$ci dc = $&pin
    let pin = (floor(cd / 8) - 2 * floor(cd / 16)) * $vddv
    alter vdown3_c$ci dc = $&pin
    if $step = 0
      alter vsense dc = $bound
      op
      * trip above the sense level: below still high (low side), above still low (high side)
      let h = $lowside * (v(below) gt $vddv / 2) + (1 - $lowside) * (v(above) lt $vddv / 2)
      set hg = "$&h"
      if $hg gt 0.5
        set hi = $code
      else
        let t = $code + 1
        set lo = "$&t"
      end
      if $lo ge $hi
        set cstar = $lo
        set step = 1
      end
    else
      let t = $bound - 0.025
      set s_lo = "$&t"
      let t = $bound + 0.025
      set s_hi = "$&t"
      repeat 8
        let t = ($s_lo + $s_hi) / 2
        set s = "$&t"
        alter vsense dc = $s
        op
        * trip above the sense level: below still high (low side), above still low (high side)
        let h = $lowside * (v(below) gt $vddv / 2) + (1 - $lowside) * (v(above) lt $vddv / 2)
        set hg = "$&h"
        if $hg gt 0.5
          set s_lo = $s
        else
          set s_hi = $s
        end
      end
      let t = ($s_lo + $s_hi) / 2
      if $step = 1
        set trip_below = "$&t"
      else
        set trip_kept = "$&t"
      end
      let t = $step + 1
      set step = "$&t"
    end
  end
  if $pass = 1
    * keep the nearer of the two codes, and leave it applied
    let t = $cstar - (abs($trip_below - $bound) lt abs($trip_kept - $bound))
    let t = t - (t gt 15) * (t - 15) + (t lt -15) * (-15 - t)
    set cstar = "$&t"
    if $ci = 0
      set code_c0 = $cstar
    end
    if $ci = 1
      set code_c1 = $cstar
    end
    if $ci = 2
      set code_c2 = $cstar
    end
    if $ci = 3
      set code_c3 = $cstar
    end
    let cu = ($cstar + abs($cstar)) / 2
    let cd = (abs($cstar) - $cstar) / 2
    let pin = (floor(cu / 1) - 2 * floor(cu / 2)) * $vddv
    alter vup0_c$ci dc = $&pin
    let pin = (floor(cu / 2) - 2 * floor(cu / 4)) * $vddv
    alter vup1_c$ci dc = $&pin
    let pin = (floor(cu / 4) - 2 * floor(cu / 8)) * $vddv
    alter vup2_c$ci dc = $&pin
    let pin = (floor(cu / 8) - 2 * floor(cu / 16)) * $vddv
    alter vup3_c$ci dc = $&pin
    let pin = (floor(cd / 1) - 2 * floor(cd / 2)) * $vddv
    alter vdown0_c$ci dc = $&pin
    let pin = (floor(cd / 2) - 2 * floor(cd / 4)) * $vddv
    alter vdown1_c$ci dc = $&pin
    let pin = (floor(cd / 4) - 2 * floor(cd / 8)) * $vddv
    alter vdown2_c$ci dc = $&pin
    let pin = (floor(cd / 8) - 2 * floor(cd / 16)) * $vddv
    alter vdown3_c$ci dc = $&pin
  else
    let err = abs($trip_kept - $bound) * 1e3
    if $ci = 0
      echo "trip_half_low_v = $trip_kept"
      echo "code_half_low = $cstar"
    end
    if $ci = 1
      echo "trip_half_high_v = $trip_kept"
      echo "code_half_high = $cstar"
    end
    if $ci = 2
      echo "trip_third_low_v = $trip_kept"
      echo "code_third_low = $cstar"
    end
    if $ci = 3
      echo "trip_third_high_v = $trip_kept"
      echo "code_third_high = $cstar"
    end
    echo "trip_error_mv = $&err"
  end
end
end
.endc
.end
