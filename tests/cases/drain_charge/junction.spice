* stand-ins for the stacks: a junction from s to d, reverse-biased as d
* rises, of 1 pF at zero bias, a built-in voltage of 0.7 V and a grading of
* 0.31, with no diffusion charge and a negligible current
.model standin_junction d(is=1e-20 cjo=1p vj=0.7 m=0.31 tt=0)
.subckt stack_420 d g gc m s b
D1 s d standin_junction
Rmid m s 1k
.ends
.subckt stack_560 d g gc m s b
D1 s d standin_junction
Rmid m s 1k
.ends
.subckt stack_700 d g gc m s b
D1 s d standin_junction
Rmid m s 1k
.ends
.subckt stack_840 d g gc m s b
D1 s d standin_junction
Rmid m s 1k
.ends
.subckt stack_980 d g gc m s b
D1 s d standin_junction
Rmid m s 1k
.ends
