* Sicapo top level with the stage-1 MDAC and flash on the input, six stage cells, the last flash,
* clock generator, bias and the conversion logic

.subckt sicapo INP INN VREFP VREFN VCM CLK PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DV
+ VDDA VSSA VDDD VSSD

XCLOCK CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT1 LAT2 CLKL VDDD VSSD clock_gen

XBIAS PD VREFP VREFN VCM PRE IBF IB2 IB3 IB4 IB5 IB6 IB7 VDDA VSSA bias

* stage 1 samples in phase 1 and decides 0.5 ns into phase 2
XFRONT INP INN O1P O1N VREFP VREFN VCM IBF PH1 PH1B PH1E PH2 PH2B
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ PRE PD VDDA VSSA front_mdac
XFLASH INP INN VREFP VREFN VCM PH1 PH1B PH1E PH2 PH2B LAT2
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ Q1A Q1B Q1C Q1D Q1E Q1F PD VDDA VSSA flash_front

* stages 2 to 7 alternate their phases
XS2 O1P O1N O2P O2N VREFP VREFN VCM IB2 PH2 PH2B PH2E PH1 PH1B LAT1 PRE PD Q2H Q2L VDDA VSSA stage_cell side=9.85
XS3 O2P O2N O3P O3N VREFP VREFN VCM IB3 PH1 PH1B PH1E PH2 PH2B LAT2 PRE PD Q3H Q3L VDDA VSSA stage_cell side=9.85
XS4 O3P O3N O4P O4N VREFP VREFN VCM IB4 PH2 PH2B PH2E PH1 PH1B LAT1 PRE PD Q4H Q4L VDDA VSSA stage_cell side=6.92
XS5 O4P O4N O5P O5N VREFP VREFN VCM IB5 PH1 PH1B PH1E PH2 PH2B LAT2 PRE PD Q5H Q5L VDDA VSSA stage_cell side=6.92
XS6 O5P O5N O6P O6N VREFP VREFN VCM IB6 PH2 PH2B PH2E PH1 PH1B LAT1 PRE PD Q6H Q6L VDDA VSSA stage_cell side=6.92
XS7 O6P O6N O7P O7N VREFP VREFN VCM IB7 PH1 PH1B PH1E PH2 PH2B LAT2 PRE PD Q7H Q7L VDDA VSSA stage_cell side=6.92

* stage 8 samples in phase 2
XS8 O7P O7N VREFP VREFN VCM PH2 PH2B PH2E PH1 PH1B LAT1 Q8A Q8B Q8C VDDA VSSA flash_back

XLOGIC CLKL PD Q1F Q1E Q1D Q1C Q1B Q1A Q2H Q2L Q3H Q3L Q4H Q4L Q5H Q5L Q6H Q6L Q7H Q7L
+ Q8C Q8B Q8A D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DV VDDD VSSD sicapo_ctrl

.ends sicapo
