* the $-parameter sits on the first of two continuation lines
.subckt top d g s b
XMN d g s b sg13_lv_nmos
+ $L=6u
+ w=0.74u l=0.13u
.ends top
