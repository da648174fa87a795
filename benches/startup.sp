rolvad startup: supply ramp with RSTN low, inputs at 0 V
.param incm=0
.include startup.inc
.end
