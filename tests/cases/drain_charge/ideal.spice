* stand-ins for the stacks: an ideal capacitor from d to s of 12.5 fF for
* each um of device width, so every width reads 12.5 fF/um and the 560 um
* slice 1 pF; m is tied to s and reads 0 V
.subckt stack_420 d g gc m s b
C1 d s 0.75p
Rmid m s 1k
.ends
.subckt stack_560 d g gc m s b
C1 d s 1p
Rmid m s 1k
.ends
.subckt stack_700 d g gc m s b
C1 d s 1.25p
Rmid m s 1k
.ends
.subckt stack_840 d g gc m s b
C1 d s 1.5p
Rmid m s 1k
.ends
.subckt stack_980 d g gc m s b
C1 d s 1.75p
Rmid m s 1k
.ends
