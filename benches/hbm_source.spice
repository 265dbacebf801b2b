* Human-body-model source: 100 pF charged through a 5 ns edge, 1.5 kOhm series
.subckt hbm_source OUT GND
+ kv=2
VCHARGE charge GND PWL(0 0 5n {kv*1000})
CBODY charge body 100p
RBODY body OUT 1.5k
.ends hbm_source
