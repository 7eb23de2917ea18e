pair_match rail attenuator against the tester attenuator, drawn pair alone

* Each input is driven in turn at 1 MHz with the other quiet, and both
* divided nodes are left to their own bias strings.

vbias vbias 0 0.4
vrail rail 0 dc 1.8 ac 1
vtest test 0 dc 0.9 ac 0
xdut rail diva test divb vbias 0 js_attenuator_pair

.control
set num_threads=1
let rail_ratio = 0
let test_ratio = 0
let ratio_mismatch_pct = 0

* Drive the rail half
echo "pair_match: driving the rail input"
ac lin 1 1e6 1e6
let rail_ratio = 1 / abs(v(diva) / v(rail))

* Drive the tester half
echo "pair_match: driving the tester input"
alter @vrail[acmag] = 0
alter @vtest[acmag] = 1
ac lin 1 1e6 1e6
let test_ratio = 1 / abs(v(divb) / v(test))

let ratio_mismatch_pct = (rail_ratio / test_ratio - 1) * 100
echo "rail_ratio = $&rail_ratio"
echo "test_ratio = $&test_ratio"
echo "ratio_mismatch_pct = $&ratio_mismatch_pct"
.endc
.end
