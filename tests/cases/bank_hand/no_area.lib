* models without the area term
.LIB cap_typ
.param cap_cpara  = 1.0
.ENDL cap_typ
