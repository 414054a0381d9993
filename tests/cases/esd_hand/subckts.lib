* Subcircuits that char/esd_hand.py must refuse
.subckt two_on_pad VDD PAD VSS
.param DEV_A=35 DEV_P=58.08
d1 PAD VDD esd_mod area=DEV_A pj=DEV_P
d2 VSS PAD esd_mod area=DEV_A pj=DEV_P
.ends two_on_pad

.subckt none_on_pad VDD PAD VSS
d1 VSS VDD esd_mod area=35
.ends none_on_pad

.subckt expression_area VDD PAD VSS
.param DEV_A=35
d1 PAD VDD esd_mod area={2*DEV_A}
.ends expression_area

.subckt unknown_param VDD PAD VSS
d1 PAD VDD esd_mod area=DEV_B
.ends unknown_param

.subckt multiplied VDD PAD VSS
.param DEV_A=35 m=2
d1 PAD VDD esd_mod area=DEV_A m=m
.ends multiplied
