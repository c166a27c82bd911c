# as no_contact, with one contact put back on the top side
source [file join [file dirname [info script]] no_contact.tcl]
fill psc 1.0 5.66 1.16 5.82
