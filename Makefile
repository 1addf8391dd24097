include tools/tools.mk
