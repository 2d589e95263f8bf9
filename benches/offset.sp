* offset: input offset of sense_amp, by a trim search of REF's precharge level within one sample

.param vdd=1.2
.include sense.inc

* KLU takes about 30% less time than the default solver on the extracted amplifier, and gave the same offsets
* on the samples compared.
.option klu

* A '0' is written into the read cell while RBL and REF are precharged, and both are released together.
.param ramp=1n write_on=1.5n
.param release={vdd < 1.0 ? 30n : 12n}
.param read_on={release+1n}

* RWL is held only long enough to bring RBL near VREF, so that the pair is measured at the common mode of a
* read close to its trip, and it falls well before SAE, so that RBL is static when the latch fires.
.param rwl_width={vdd < 1.0 ? 2n : 0.15n}
.param sense_on={read_on+sae_delay}
.param sample_at={sense_on+sample_delay}
.param stop={sample_at+0.5n}
.param ref_level={vref_fraction*vdd}
.param driven=0
.csparam supply={vdd}
.csparam vref_fraction={vref_fraction}
.csparam sense_on={sense_on}
.csparam sample_at={sample_at}
.csparam stop={stop}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vwwl wwl 0 pwl(0 0 {write_on} 0 {write_on+0.1n} {vdd} {release-1n} {vdd} {release-0.9n} 0)
vwwlb wwlb 0 pwl(0 0 {ramp} {vdd} {write_on} {vdd} {write_on+0.1n} 0 {release-1n} 0 {release-0.9n} {vdd})
vwbl wbl 0 0
vwblb wblb 0 pwl(0 0 {ramp} {vdd})
vrwl rwl 0 pwl(0 0 {read_on} 0 {read_on+0.05n} {vdd} {read_on+rwl_width} {vdd} {read_on+rwl_width+0.05n} 0)
vpreb preb 0 pwl(0 0 {release} 0 {release+0.1n} {vdd})
vpreb_ref preb_ref 0 pwl(0 0 {release} 0 {release+0.1n} {vdd*(1-driven)})
vsae sae 0 pwl(0 0 {sense_on} 0 {sense_on+0.05n} {vdd})
vvref vref 0 {ref_level}

* the read cell stores '0', so its read stack discharges RBL while RWL is high
xcell vdd vss wwl wwlb rwl wbl wblb rbl qsram9t
xprecharge rbl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* The other 15 cells of the column load RBL, so that its capacitance moves over the corners as the column's
* does. They are written '1' with the read cell and their RWL stays low.
vwbl_others wbl_others 0 pwl(0 0 {ramp} {vdd})
xother1 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother2 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother3 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother4 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother5 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother6 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother7 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother8 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother9 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother10 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother11 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother12 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother13 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother14 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t
xother15 vdd vss wwl wwlb vss wbl_others vss rbl qsram9t

xsense vdd vss rbl vref preb_ref sae out outb sense_amp

.control
set noaskquit
set polydegree = 1
set state = 1
set lower = 0
set upper = 0
set steps = 0
set have_lower = 0
set have_upper = 0
set replaced = 0
set reach = 0
set lower_weight = 1
set upper_weight = 1
let window = 32e-3
let resolution = 0.5e-3

* The offset is REF less RBL at the pair's gates when SAE rises, at the trip found by trimming the level to
* which REF is precharged, so that the kick of the pair after SAE enters it and the feedthrough of the two
* precharge devices, which the column's margins carry, does not.
*
* One sample is run repeatedly, each time with REF precharged to another level. The trip level is first
* bracketed 32 mV either side of the design VREF, and only where it lies outside is the bracket widened to
* VDD/2 from VREF, clipped at VDD since REF's precharge device passes no higher level. The bracket is then
* closed to the resolution of 0.5 mV by regula falsi on the latch's imbalance, LREF less LRBL, with the Illinois
* step. Only the decisions move the bracket, and the imbalance only places the next level.
while $steps < 40
  set estimated = 0
  set interpolated = 0
  if $state = 1
    let level = vref_fraction*supply - window
  end
  if $state = 2
    let level = vref_fraction*supply + window
  end
  if $state = 4
    let level = vref_fraction*supply - supply/2
  end
  if $state = 5
    let level = vref_fraction*supply + supply/2
    if level > supply
      let level = supply
    end
  end

  * The two ends are compared at the latest instant after SAE at which both lie within half a supply, so that
  * neither has saturated. An end whose imbalance there still opposes its decision lies nearer the trip than
  * the other, and the next level is placed from it. Where there is no such instant, the estimate is the middle.
  if $state = 3
    set estimated = 1
    setplot $upper_plot
    let lower_imbalance = interpolate({$lower_plot}.imbalance)
    let usable = (time ge sense_on) & (abs(lower_imbalance) lt supply/2) & (abs(imbalance) lt supply/2)
    let instant = vecmax(usable*(vector(length(time)) + 1)) - 1
    let level = ($lower + $upper)/2
    if instant >= 0
      let lower_value = $lower_weight*lower_imbalance[instant]
      let upper_value = $upper_weight*imbalance[instant]
      if lower_value > 0 & upper_value < 0
        let level = $lower + ($upper - $lower)*lower_value/(lower_value - upper_value)
        set interpolated = 1
      end
      if lower_value <= 0 & upper_value < 0
        let level = $lower
      end
      if lower_value > 0 & upper_value >= 0
        let level = $upper
      end
    end

    * An estimate that falls within the resolution of an end is placed just under the resolution from it, so
    * that the bracket closes if the estimate holds, and any other is moved 0.45 of the resolution towards the
    * farther end, so that the next level can close the bracket from the other side.
    if level - $lower < 0.9*resolution
      let level = $lower + 0.95*resolution
    else
      if $upper - level < 0.9*resolution
        let level = $upper - 0.95*resolution
      else
        if $upper - level > level - $lower
          let level = level + 0.45*resolution
        else
          let level = level - 0.45*resolution
        end
      end
    end

    * The level is drawn towards the middle of the bracket as far as the search needs to close within one run
    * more than halving from the first bracket would take, so that an imbalance far from linear costs at most
    * that run.
    let middle = ($lower + $upper)/2
    let radius = $reach - ($upper - $lower)/2
    if level > middle + radius
      let level = middle + radius
    end
    if level < middle - radius
      let level = middle - radius
    end
    let halved = $reach/2
    set reach = "$&halved"

    if level < $lower + 0.1*resolution
      let level = $lower + 0.1*resolution
    end
    if level > $upper - 0.1*resolution
      let level = $upper - 0.1*resolution
    end
  end

  set level = "$&level"
  let count = $steps + 1
  set steps = "$&count"
  alterparam ref_level = $level
  reset

  * The largest step is 200 ps. Against 50 ps it ran a sample 1.6 times faster at tt and 3.6 times faster at ss
  * and 0.8 V, and moved the offsets of the seven samples compared by at most 0.24 mV, within the search's
  * resolution. At 500 ps one sample moved by 0.76 mV.
  tran 10p $&stop 0 200p uic
  let reached = time[length(time) - 1]
  if reached < stop - 1p
    echo offset: step $steps at REF level $level V stopped at $&reached s, before the sampling instant
    quit 1
  end
  set plot_now = $curplot

  * values at the first time point at or after each instant, read without meas, which would print them
  let sensing = length(time) - mean(time ge sense_on)*length(time)
  let sampling = length(time) - mean(time ge sample_at)*length(time)
  let rbl_at = v(rbl)[sensing]
  let ref_at = v(xsense.ref)[sensing]
  let out_at = v(out)[sampling]
  let outb_at = v(outb)[sampling]
  let imbalance = v(xsense.lref) - v(xsense.lrbl)
  set rbl_level = "$&rbl_at"
  set ref_now = "$&ref_at"

  * OUT high reads RBL above REF, so the trip level lies above this step's level
  set decision = 0
  if out_at > 0.9*supply & outb_at < 0.1*supply
    set decision = 1
  end
  if outb_at > 0.9*supply & out_at < 0.1*supply
    set decision = -1
  end
  if $decision = 0
    echo offset: step $steps at REF level $level V is undecided, OUT $&out_at V and OUTB $&outb_at V
    quit 1
  end

  * the run becomes the end on its side, and the end that it replaces is dropped
  if $decision = 1
    set ref_lower = $ref_now
    if $have_lower = 1
      destroy $lower_plot
    end
    set lower_plot = $plot_now
    set have_lower = 1
  else
    set ref_upper = $ref_now
    if $have_upper = 1
      destroy $upper_plot
    end
    set upper_plot = $plot_now
    set have_upper = 1
  end

  if $state = 1
    if $decision = 1
      set lower = $level
      set state = 2
    else
      set upper = $level
      set state = 4
    end
    continue
  end
  if $state = 2
    if $decision = -1
      set upper = $level
      set state = 3
    else
      set lower = $level
      set state = 5
      continue
    end
  end
  if $state = 4
    if $decision = -1
      let offset_mv = 1000*($ref_now - $rbl_level)
      let trip_level_v = $level
      echo offset beyond the trim range, the latch reads '0' with REF at its lowest level
      break
    end
    set lower = $level
    set state = 3
  end
  if $state = 5
    if $decision = 1
      let offset_mv = 1000*($ref_now - $rbl_level)
      let trip_level_v = $level
      echo offset beyond the trim range, the latch reads '1' with REF at its highest level
      break
    end
    set upper = $level
    set state = 3
  end

  * The reach of the first bracket is the least power of two times the resolution that spans it, to a part in
  * a thousand, since the bracket of the window is 64 mV only to rounding.
  if $state = 3 & $estimated = 0
    let span = resolution
    while span < 0.999*($upper - $lower)
      let span = 2*span
    end
    set reach = "$&span"
  end

  * Illinois step: an end kept while regula falsi replaces the other a second time and more has its imbalance
  * halved each time, so that the estimate leaves it
  if $estimated = 1
    if $decision = 1
      set lower = $level
      set lower_weight = 1
    else
      set upper = $level
      set upper_weight = 1
    end
    if $interpolated = 1 & $replaced = $decision
      if $decision = 1
        let halved = $upper_weight/2
        set upper_weight = "$&halved"
      else
        let halved = $lower_weight/2
        set lower_weight = "$&halved"
      end
    end
    set replaced = 0
    if $interpolated = 1
      set replaced = $decision
    end
  end
  let width = $upper - $lower
  if width <= resolution
    let offset_mv = 1000*(($ref_lower + $ref_upper)/2 - $rbl_level)
    let trip_level_v = ($lower + $upper)/2
    break
  end
end

if $steps >= 40
  echo offset: the trim search did not close in 40 steps
  quit 1
end
let rbl_static_v = $rbl_level
let ref_static_v = $ref_now
let trim_steps = $steps
print offset_mv trip_level_v rbl_static_v ref_static_v trim_steps
.endc

.end
