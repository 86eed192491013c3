export PLATFORM          = ihp-sg13g2
export CORNERS           = slow
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/slow_case.lib
