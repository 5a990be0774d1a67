# Stand-in flow whose synthesis fails

RESULTS_DIR    = $(WORK_HOME)/results
LOG_DIR        = $(WORK_HOME)/logs
REPORTS_DIR    = $(WORK_HOME)/reports
YOSYS_EXE      = /bin/sh
OPENROAD_EXE   = /bin/sh
SLOW_LIB_FILES = $(CURDIR)/Makefile
FAST_LIB_FILES = $(CURDIR)/Makefile

print-%:
	@echo "$*: $($*)"

synth:
	@echo "stand-in synthesis error" >&2
	@exit 2
