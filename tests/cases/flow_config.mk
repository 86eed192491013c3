export PLATFORM          = ihp-sg13g2
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/slow_case.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/fast_case.lib
