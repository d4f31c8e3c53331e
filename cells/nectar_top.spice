* nectar-sentry monitor

.subckt nectar_top VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HYST0 HYST1 TRIMOK NRST BGOK

* reference and start-up
Xbandgap VDD VSS PG OUT OUT NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap
Xstart VDD VSS PG OUT NDG VAT VBT BGOK STB WB RAILOK LOWRAIL nectar_bg_start

* fail-safe rail sense
Xrail VDD VSS WB RAILOK LOWRAIL nectar_railsense

* detection chain
Xdivider VDD VSS OK HYST0 HYST1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP nectar_divider
Xcomp VDD VSS VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD VSS CMPO OK nectar_schmitt
Xrstgate VDD VSS OK BGOK TRIMOK LOWRAIL NRST nectar_rstgate

.ends nectar_top
