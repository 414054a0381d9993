* bu_esdin_diff: differential input protection, one diodevdd_2kv and one diodevss_2kv per pad
.subckt bu_esdin_diff PADP PADN VDD VSS
DVP VDD PADP VSS diodevdd_2kv m=1
DSP VDD PADP VSS diodevss_2kv m=1
DVN VDD PADN VSS diodevdd_2kv m=1
DSN VDD PADN VSS diodevss_2kv m=1
.ends bu_esdin_diff
