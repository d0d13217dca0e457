* ------------------------------------------------------------------------------
* luzem_core.sp  LUZEM analog core
* ------------------------------------------------------------------------------

.subckt luzem_core CLK STOP_P STOP_N IBIAS ENABLE
+ TAP71 TAP70 TAP69 TAP68 TAP67 TAP66 TAP65 TAP64 TAP63 TAP62 TAP61 TAP60 TAP59 TAP58 TAP57 TAP56
+ TAP55 TAP54 TAP53 TAP52 TAP51 TAP50 TAP49 TAP48 TAP47 TAP46 TAP45 TAP44 TAP43 TAP42 TAP41 TAP40
+ TAP39 TAP38 TAP37 TAP36 TAP35 TAP34 TAP33 TAP32 TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24
+ TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7
+ TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ STOPPED VDD VSS

* clock entry
xstart CLK clk_p clk_n VDD VSS start_converter

* stop path
xcomp STOP_P STOP_N IBIAS stop VDD VSS stop_comparator
xtree stop ENABLE
+ run8 run7 run6 run5 run4 run3 run2 run1 run0
+ run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+ hold STOPPED VDD VSS stop_tree

* line and tap buffers
xline clk_p clk_n
+ run8 run7 run6 run5 run4 run3 run2 run1 run0
+ run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+ hold
+ TAP71 TAP70 TAP69 TAP68 TAP67 TAP66 TAP65 TAP64 TAP63 TAP62 TAP61 TAP60 TAP59 TAP58 TAP57 TAP56
+ TAP55 TAP54 TAP53 TAP52 TAP51 TAP50 TAP49 TAP48 TAP47 TAP46 TAP45 TAP44 TAP43 TAP42 TAP41 TAP40
+ TAP39 TAP38 TAP37 TAP36 TAP35 TAP34 TAP33 TAP32 TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24
+ TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7
+ TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0
+ VDD VSS tdc_line

* routes between blocks
* About 40 um of Metal2 for each clock rail and 60 um for the comparator output, at
* 0.1 fF/um with fringe.
xcclkp clk_p VSS cparasitic C=4f
xcclkn clk_n VSS cparasitic C=4f
xcstop stop VSS cparasitic C=6f

.ends luzem_core
