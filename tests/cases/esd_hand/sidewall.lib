* Made-up diode cards with sidewall terms, tnom and tm1, for the comparison with ngspice
.model sw_own_ns D (tnom=25 is=2e-17 jsw=3e-18 ns=1.2 n=1.05 cj0=1e-15 m=0.4 vj=0.7
+ cjsw=2e-16 vjsw=0.8 mjsw=0.25 tm1=1e-3 eg=1.15 xti=3.5 bv=8 ibv=1e-6)
.model sw_common_n D (is=2e-17 jsw=3e-18 n=1.02 cjo=1e-15 mj=0.35 pb=0.65 cjp=2e-16 php=0.75
+ fcs=0.3 tlev=1 bv=9 tcv=1e-3 rs=100 ikf=1m)
