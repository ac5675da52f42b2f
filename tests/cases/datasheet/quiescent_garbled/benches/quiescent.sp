quiescent case with a garbled level
.param hold=high
.param up_at=100n settle=10u
.end
