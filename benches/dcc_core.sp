* DCC core duty correction testbench
.csparam core_only=1
.include dcc_testbench.inc
.end
