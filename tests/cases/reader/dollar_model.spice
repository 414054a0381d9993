* KLayout's own reader takes $[RR1] as the model and $W, $L as parameters
.subckt top a b
RR0 a b 10 $[RR1] $W=600n $L=6u M=1
.ends top
