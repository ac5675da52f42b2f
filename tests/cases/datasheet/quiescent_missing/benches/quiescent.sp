quiescent case without its settling time
.param hold=1.55
.csparam settle_end=10.1u
.end
