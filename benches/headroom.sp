* THABU headroom: VDS less VDsat of pair, tail, mirror, driver, load and cascode, fast and boost
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vboost boost 0 {vdd}
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

* REPLICAS
* The drawn blocks are extracted with renumbered devices, so VDsat is read from a copy of
* each kit device outside the buffer, its terminals copied from the buffer's nets. A copy
* at the same bias carries the same current and has the same VDsat, and loads no net.
Epair_d pair_d 0 xdut.first 0 1
Epair_g pair_g 0 inp 0 1
Epair_s pair_s 0 xdut.xinput.tail 0 1
Xpair pair_d pair_g pair_s vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

Etail_d tail_d 0 xdut.xinput.tail 0 1
Etail_g tail_g 0 iref 0 1
Xtail tail_d tail_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Emirror_d mirror_d 0 xdut.first 0 1
Emirror_g mirror_g 0 xdut.mirror 0 1
Xmirror mirror_d mirror_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

Edriver_d driver_d 0 xdut.stage 0 1
Edriver_g driver_g 0 xdut.first 0 1
Xdriver driver_d driver_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.75 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

Eload_d load_d 0 xdut.xoutput.load 0 1
Eload_g load_g 0 iref 0 1
Xload load_d load_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Ecascode_d cascode_d 0 xdut.stage 0 1
Ecascode_g cascode_g 0 xdut.vbc 0 1
Ecascode_s cascode_s 0 xdut.xoutput.load 0 1
Xcascode cascode_d cascode_g cascode_s vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

.control
foreach speed 2 1
  set prefix = "boost_"
  if $speed = 1
    set prefix = ""
    alter Vboost dc=0
  end
  let least = 1
  let least_pair = 1
  foreach level 0.1 0.35 0.6
    alter Vdrive dc=$level
    set tag = at350
    if $level = 0.1
      set tag = at100
    end
    if $level = 0.6
      set tag = at600
    end
    op
    let pair = v(xdut.xinput.tail) - v(xdut.first) - abs(@m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let tail = v(vdd) - v(xdut.xinput.tail) - abs(@m.xtail.msky130_fd_pr__pfet_01v8[vdsat])
    let mirror = v(xdut.first) - @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let driver = v(xdut.stage) - @m.xdriver.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let load = v(vdd) - v(xdut.xoutput.load) - abs(@m.xload.msky130_fd_pr__pfet_01v8[vdsat])
    let cascode = v(xdut.xoutput.load) - v(xdut.stage) - abs(@m.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let replica_ua = 1e6*@m.xpair.msky130_fd_pr__pfet_01v8_lvt[id]
    if pair < least_pair
      let least_pair = pair
    end
    let margins = vector(6)
    let margins[0] = pair
    let margins[1] = tail
    let margins[2] = mirror
    let margins[3] = driver
    let margins[4] = load
    let margins[5] = cascode
    if minimum(margins) < least
      let least = minimum(margins)
    end
    let pair_mv = 1000*pair
    let tail_mv = 1000*tail
    let mirror_mv = 1000*mirror
    let driver_mv = 1000*driver
    let load_mv = 1000*load
    let cascode_mv = 1000*cascode
    echo "{$prefix}pair_{$tag}_mv = $&pair_mv"
    echo "{$prefix}tail_{$tag}_mv = $&tail_mv"
    echo "{$prefix}mirror_{$tag}_mv = $&mirror_mv"
    echo "{$prefix}driver_{$tag}_mv = $&driver_mv"
    echo "{$prefix}load_{$tag}_mv = $&load_mv"
    echo "{$prefix}cascode_{$tag}_mv = $&cascode_mv"
    echo "{$prefix}pair_{$tag}_ua = $&replica_ua"
  end
  let least_mv = 1000*least
  let least_pair_mv = 1000*least_pair
  echo "{$prefix}margin_mv = $&least_mv"
  echo "{$prefix}pair_margin_mv = $&least_pair_mv"
end
.endc
.end
