BUILD ?= ../build/rtl

all:
	@mkdir -p $(BUILD)
