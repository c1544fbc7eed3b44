ETAL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))../..)
ETAL_CELLS = etal_fa_1 etal_fai_1 etal_fam_1 etal_mux2_1

export DESIGN_NAME = adders
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ETAL_ROOT)/blocks/adders/adders.v
export SDC_FILE = $(ETAL_ROOT)/blocks/adders/adders.sdc

# the project's views, from build/; a missing one stops the flow here
export ADDITIONAL_LEFS = $(ETAL_ROOT)/build/lef/etal.lef
export ADDITIONAL_TYP_LIBS = $(ETAL_ROOT)/build/lib/etal_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(foreach cell,$(ETAL_CELLS),$(ETAL_ROOT)/build/gds/$(cell).gds)
$(foreach view,$(ADDITIONAL_LEFS) $(ADDITIONAL_TYP_LIBS) $(ADDITIONAL_GDS),\
  $(if $(wildcard $(view)),,$(error etal view $(view) is missing; build it with make in the project)))

export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# decap cells break M1.b in the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 1
