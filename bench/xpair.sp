* cross-coupled pair mismatch, both drains and so both gates at vdd/2

Xdut da db 0 0 xpair_ref
Va da 0 {vdd / 2}
Vb db 0 {vdd / 2}

.control
set num_threads=1
op
let current_a = -i(va)
let current_b = -i(vb)
let mismatch_pct = 100 * (current_a - current_b) / ((current_a + current_b) / 2)
let current_a_ua = 1e6 * current_a
let current_b_ua = 1e6 * current_b
echo "mismatch_pct = $&mismatch_pct"
echo "current_a_ua = $&current_a_ua"
echo "current_b_ua = $&current_b_ua"
.endc
.end
