Flash sampling instant at ss_cold
=================================

The flash must sample when the MDAC does, and its top-plate switch set most of its delay: the
0.42 um device gave about 0.6 ns on its 55 fF plate at tt and several ns at ss_cold, against
0.3 ns for the MDAC's summing node there. The first resize scaled the MDAC's 60 um switch by
the plates' capacitance to a single device of 2.4 to 2.8 um. The sampling bench then showed
the flash within 0.7 mV of the MDAC at tt and ff_hot but 8.6 mV behind it at ss_cold, because
a narrow device with its source at VCM loses more of its drive in the cold than the MDAC's 5
um fingers do. Two devices in series, each about as wide as one of those fingers, have the
same resistance at tt and keep the flash within 1.6 mV of the MDAC at every corner.
