quiescent case with another level and settling time
.param hold=1.4
.param up_at=100n settle=5u
.end
