* Diode cards that char/esd_hand.py must refuse, one fault per line
.model bad_value D (is=4.9e-19 cj0=8.7x16e m=0.33)
.model unknown_name D (is=1e-18 cjz=1e-15)
.model no_equals D (is=1e-18 cj0 m=0.3)
.model no_value D (is=1e-18 cj0= m=0.3)
.model braced D (is=1e-18 cj0={cj_scale*1e-15})
.model with_unit D (is=1e-18 cj0=1fF)
.model not_diode NPN (is=1e-18)
.model given_twice D (is=1e-18 cj0=1e-15 cjo=2e-15)
.model tunnelling D (is=1e-18 jtun=1e-12)
.model reverse_knee D (is=1e-18 ikr=1e-3)
.model level_three D (level=3 is=1e-18)
.model tlevc_one D (is=1e-18 tlevc=1 cta=1e-3)
.model open_paren D (is=1e-18 cj0=1e-15
.model twice D (is=1e-18)
.model twice D (is=2e-18)
