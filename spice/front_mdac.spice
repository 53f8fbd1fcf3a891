* stage-1 MDAC with one bootstrapped switch for each unit of the drawn core, so each switch
* sees 250 fF as the flash's do

.subckt front_mdac INP INN OUTP OUTN VREFP VREFN VCM IBIAS
+ PH1 PH1B PH1E PH2 PH2B
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ PRE PD VDD VSS

XBFP INP BFP PH1 PH1B PD VDD VSS boot_switch
XB1P INP B1P PH1 PH1B PD VDD VSS boot_switch
XB2P INP B2P PH1 PH1B PD VDD VSS boot_switch
XB3P INP B3P PH1 PH1B PD VDD VSS boot_switch
XBFN INN BFN PH1 PH1B PD VDD VSS boot_switch
XB1N INN B1N PH1 PH1B PD VDD VSS boot_switch
XB2N INN B2N PH1 PH1B PD VDD VSS boot_switch
XB3N INN B3N PH1 PH1B PD VDD VSS boot_switch

XCORE BFP B1P B2P B3P BFN B1N B2N B3N OUTP OUTN VREFP VREFN VCM IBIAS
+ PH1 PH1B PH1E PH2 PH2B
+ C1P C1N C1PB C1NB C2P C2N C2PB C2NB C3P C3N C3PB C3NB
+ C4P C4N C4PB C4NB C5P C5N C5PB C5NB C6P C6N C6PB C6NB
+ PRE PD VDD VSS front_core

.ends front_mdac
