rolvad startup: supply ramp with RSTN low, inputs at the supply
.param incm=1
.include startup.inc
.end
