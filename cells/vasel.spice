* =============================================================================
* vasel.spice : top level of the Vasel amplifier
* =============================================================================

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* Everything but the output stage and the feedback network, which stand beside
* it in the top cell so that a bench can open the main or the common-mode loop.

.subckt vasel_core AVDD AVSS INP INN FBP FBN OUTP OUTN CLK RANGE TRIM3 TRIM2
+ TRIM1 TRIM0 RRL_EN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT SEL80 SEL16
+ T0 T0B T1 T1B T2 T2B T3 T3B CPP CPN

XGM12  AVSS INP INN FBP FBN FA FB P1 P1B P2 P2B GM_S1 GM_S2 gm12
XGM12T AVDD AVSS IN_GM GM_S1 GM_S2 gm12_tail
XFCSUM AVDD AVSS FA FB Q1 Q1B Q2 Q2B IP_FCS IN_FCS CMC CSP CSN GPP GNP GPN GNN
+ CPP CPN fcsum
XRRL   AVDD AVSS OUTP OUTN FA FB P1 P1B P2 P2B EN ENB IP_RRL IN_RRL HOLD HOLDB
+ rrl
XBIAS  AVDD AVSS IN_GM IP_FCS IN_FCS IP_OUT IN_OUT IP_RRL IN_RRL bias
XCLK   AVDD AVSS CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN P1 P1B P2 P2B Q1 Q1B
+ Q2 Q2B SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B EN ENB HOLD HOLDB clkgen

.ends vasel_core

* -----------------------------------------------------------------------------
* Top cell
* -----------------------------------------------------------------------------

.subckt vasel AVDD AVSS INP INN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0
+ RRL_EN

XCORE  AVDD AVSS INP INN FBP FBN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0
+ RRL_EN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT SEL80 SEL16 T0 T0B T1 T1B
+ T2 T2B T3 T3B CPP CPN vasel_core
XOUTAB AVDD AVSS OUTP OUTN GPP GNP GPN GNN CSP CSN CMC IP_OUT IN_OUT CPP CPN
+ outab
XFBNET OUTP OUTN FBP FBN SEL80 SEL16 T0 T0B T1 T1B T2 T2B T3 T3B AVSS fbnet

.ends vasel
