* THABU loop: loop gain of the follower by double injection, boost, fast and low
.include cells/thabu.spice
.param iref=1u load_side=31.6

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 {vdd}
Iref iref 0 {iref}
Vdrive drive 0 0.35
Rsource drive inp 10k
* 2 pF. With --at load_side=5 it is about 50 fF, as with the sampling switch open.
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
Xdut vdd 0 inp inn out iref en fast boost thabu

* probe: breaks the loop between out and inn for AC only
Vprobe inn out dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control
foreach speed 2 1 0
  set mode = boost
  if $speed = 1
    set mode = fast
    alter Vboost dc=0
  end
  if $speed = 0
    set mode = low
    alter Vfast dc=0
  end
  foreach level 0.35 0.1 0.6
    alter Vdrive dc=$level

    * voltage injection
    alter Vprobe acmag=1
    alter Iprobe acmag=0
    ac dec 40 100 1g
    let tv = -v(out)/v(inn)
    set voltage_plot = $curplot

    * current injection
    alter Vprobe acmag=0
    alter Iprobe acmag=1
    ac dec 40 100 1g
    let ti = i(vprobe)/(1 - i(vprobe))
    let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tmag = mag(tloop)
    let tphase = 180/pi*cph(tloop)
    meas ac crossing when tmag=1
    meas ac phase_at find tphase at=crossing
    let ugb = crossing/1e6
    let pm = 180 + phase_at

    * gain margin where the phase first reaches -180 degrees
    meas ac turn when tphase=-180
    meas ac mag_at find tmag at=turn
    let margin = -db(mag_at)
    if $level = 0.35
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$mode}.dat tmag tphase
      echo "ugb_{$mode}_mhz = $&ugb"
      echo "pm_{$mode}_deg = $&pm"
      echo "gain_margin_{$mode}_db = $&margin"
    end
    if $level = 0.1
      echo "ugb_{$mode}_0v1_mhz = $&ugb"
      echo "pm_{$mode}_0v1_deg = $&pm"
      echo "gain_margin_{$mode}_0v1_db = $&margin"
    end
    if $level = 0.6
      echo "ugb_{$mode}_0v6_mhz = $&ugb"
      echo "pm_{$mode}_0v6_deg = $&pm"
      echo "gain_margin_{$mode}_0v6_db = $&margin"
    end
  end
end
.endc
.end
