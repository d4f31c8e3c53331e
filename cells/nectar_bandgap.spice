* nectar bandgap reference

.subckt nectar_bandgap VDD VSS PG OUT DRV NDG VAT VBT VREF VCMP IBN STB WB

* drawn reference: pnp array, resistors, OTA, mirror, driver and capacitors
Xcore VDD VSS PG OUT DRV NDG VAT VBT VREF VCMP IBN STB WB nectar_bandgap_core

* wire loads to the other blocks
CWPG PG VSS 20f
CWOUT OUT VSS 10f
CWNDG NDG VSS 5f
CWVAT VAT VSS 10f
CWVBT VBT VSS 10f
CWREF VREF VSS 20f
CWCMP VCMP VSS 10f
CWIBN IBN VSS 10f
CWSTB STB VSS 5f

.ends nectar_bandgap
