* nectar-sentry monitor

.subckt nectar_top VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HYST0 HYST1 TRIMOK NRST BGOK

* reference and start-up
Xbandgap VDD VSS PG OUT OUT NDG VAT VREF VCMP IBN STB WB HOK nectar_bandgap
Xstart VDD VSS PG OUT NDG VAT BGOK STB WB HOK nectar_bg_start

* detection chain
Xdivider VDD VSS OK HYST0 HYST1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP nectar_divider
Xcomp VDD VSS VTAP VCMP IBN CMPO nectar_comp
Xschmitt VDD VSS CMPO OK nectar_schmitt
Xrstgate VDD VSS OK BGOK TRIMOK NRST nectar_rstgate

.ends nectar_top
