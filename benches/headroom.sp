* THABU headroom: VDS less VDsat of the pair, tail, mirror and driver, fast mode
.include cells/thabu.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Iref iref 0 1u
Vdrive drive 0 0.35
Rsource drive inp 10k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast thabu

.control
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
  let pair = abs(@m.xdut.xinput.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinput.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail = abs(@m.xdut.xinput.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xinput.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let mirror = @m.xdut.xinput.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinput.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let driver = @m.xdut.xoutput.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xoutput.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if pair < least
    let least = pair
  end
  if pair < least_pair
    let least_pair = pair
  end
  if tail < least
    let least = tail
  end
  if mirror < least
    let least = mirror
  end
  if driver < least
    let least = driver
  end
  let pair_mv = 1000*pair
  let tail_mv = 1000*tail
  let mirror_mv = 1000*mirror
  let driver_mv = 1000*driver
  echo "pair_{$tag}_mv = $&pair_mv"
  echo "tail_{$tag}_mv = $&tail_mv"
  echo "mirror_{$tag}_mv = $&mirror_mv"
  echo "driver_{$tag}_mv = $&driver_mv"
end
let least_mv = 1000*least
let least_pair_mv = 1000*least_pair
echo "margin_mv = $&least_mv"
echo "pair_margin_mv = $&least_pair_mv"
.endc
.end
