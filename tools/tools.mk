# GM/ID TABLES
GMID_DIR ?= build/gmid

.PHONY: gmid
gmid:
	python3 tools/gmid.py $(GMID_DIR) --summary doc/gmid_summary.md
