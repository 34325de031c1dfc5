* Mirror with an output of 4.1 references
.subckt mirror G REF OUT REP VSS
XMR REF G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=10
XMA OUT G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=41
XMP REP G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=41
.ends
