* THABU bias: current of one mirrored unit in boost over fast, 1 uA reference, bank at vdd

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* FAST
* The stack short is the switch block's pair of pfets rather than a voltage source, so
* that their drop in fast mode and their leakage in boost both reach the ratio.
Ifast vbp_fast 0 1u
Xfast vdd 0 vbp_fast vbc_fast bank_fast stack_fast thabu_bias
XPS1F stack_fast low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS2F stack_fast high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPKF bank_fast low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBF bank_fast low vbp_fast 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBF bank_fast high vbp_fast vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASF vdd vbc_fast vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9  $ cascode gate
XUF unit_fast vbp_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_fast unit_fast 0 {vdd/2}

* BOOST
Iboost vbp_boost 0 1u
Xboost vdd 0 vbp_boost vbc_boost bank_boost stack_boost thabu_bias
XPS1B stack_boost high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS2B stack_boost high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPKB bank_boost low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBB bank_boost low vbp_boost 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBB bank_boost high vbp_boost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASB vdd vbc_boost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9  $ cascode gate
XUB unit_boost vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_boost unit_boost 0 {vdd/2}

.control
op
let fast_current = i(vunit_fast)
let boost_current = i(vunit_boost)
let fast_level = v(vbp_fast)
let boost_level = v(vbp_boost)
echo "vbp_fast_v = $&fast_level"
echo "vbp_boost_v = $&boost_level"
if fast_current > 1e-9
  let fast_ua = 1e6*fast_current
  let ratio = boost_current/fast_current
  echo "fast_ua = $&fast_ua"
  echo "boost_ratio = $&ratio"
else
  echo "unit current measure failed"
end
.endc
.end
