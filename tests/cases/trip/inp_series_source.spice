* The schematic latch, renamed strongarm_schematic, behind a DC source of series_mv
* in series with INP, so that it sees INP series_mv above what the bench drives
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
VSERIES INP_LATCH INP DC {series_mv / 1000}
XLATCH CLK INP_LATCH INN OUTP OUTN VDD VSS strongarm_schematic
.ends
