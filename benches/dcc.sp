* DCC duty correction testbench
.csparam core_only=0
.include dcc_testbench.inc
.end
