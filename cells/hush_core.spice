* hush_core

.subckt hush_core inp inn outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vdd vss
* The CMFB sense inputs leave the core as their own ports, joined to outp and outn one level
* up. A CM probe between them breaks every CM loop at once, on a drawn core too. o1p and o1n
* are ports only so that a block deck can reach the first-stage outputs of the drawn core.

XOTA1 inp inn o1p o1n cmc vbn vbnc vbic vbp vbpc vdd vss hush_ota1
XOTA2 o1p o1n inp inn outp outn vbp vbn vdd vss hush_ota2
XCMFB sensep sensen vcm cmc vbn vbpc vdd vss hush_cmfb

.ends hush_core
