* inductor model, q and resistance at f0 and at dc
X10n a 0 ind_lumped l=10n
Ia 0 a dc 1 ac 1
X8n b 0 ind_lumped l=8n q=20
Ib 0 b dc 1 ac 1

.control
set num_threads=1
op
let dc_10n = v(a)
let dc_8n = v(b)
echo "dc_10n_ohm = $&dc_10n"
echo "dc_8n_ohm = $&dc_8n"
ac lin 1 2.45g 2.45g
let q_10n = imag(v(a)) / real(v(a))
let q_8n = imag(v(b)) / real(v(b))
let l_10n = imag(v(a)) / (6.283185307179586 * 2.45e9)
echo "q_10n = $&q_10n"
echo "q_8n = $&q_8n"
echo "l_10n = $&l_10n"
.endc
.end
