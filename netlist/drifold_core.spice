.subckt drifold_core VDD VSS GP GN LGP LGN IFP IFN PBT PBG NBS NBD NCD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9
+ T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB0 TB1 TB2
+ TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23
+ TB24 TB25 TB26 TB27 TB28 TB29 TB30
XGM VDD VSS GP GN XP XN PBT PBG GP GN gm
XCC XP XN SP SN cc
XQUAD SP SN LGP LGN IFP IFN VSS quad
XSINK SP SN NBS VSS sink
XLOAD VDD IFP IFN VSS load
XDAC VSS IFP IFN NBD NCD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12
+ TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 dac

.ends
