* stand-ins for the stacks: 0.5 pF from d to s, and a second 0.5 pF from m to
* s behind 100 ohm from d, a time constant of 50 ps against the drive's
* quarter period of 102 ps, so m lags d at the peak
.subckt stack_420 d g gc m s b
C1 d s 0.5p
R1 d m 100
C2 m s 0.5p
.ends
.subckt stack_560 d g gc m s b
C1 d s 0.5p
R1 d m 100
C2 m s 0.5p
.ends
.subckt stack_700 d g gc m s b
C1 d s 0.5p
R1 d m 100
C2 m s 0.5p
.ends
.subckt stack_840 d g gc m s b
C1 d s 0.5p
R1 d m 100
C2 m s 0.5p
.ends
.subckt stack_980 d g gc m s b
C1 d s 0.5p
R1 d m 100
C2 m s 0.5p
.ends
