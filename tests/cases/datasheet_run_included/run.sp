* deck without its cells
.include circuit/pa_rf.sp
.end
