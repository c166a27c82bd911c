* planted with an instance of a subckt that is neither a device nor a cell
.subckt planted p n g vss
X0 p g vss vss sg13_lv_nmos w=2u l=0.13u
X3 p n mystery
.ends
