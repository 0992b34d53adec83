# Yosys onto the KOMPA tt Liberty alone

Made by `make seqmap` (kompa/blocks/seqmap.py): `synth -flatten`, `dfflibmap -liberty` and `abc -liberty` with lib/kompa__tt_025C_1v80.lib as the only library. A cell type starting with `$` is a Yosys internal cell the library could not take.

## Mapping

### seq_design

Mapped completely.

| cell | count |
|---|---|
| kompa__dfrtp_1 | 4 |
| kompa__dfstp_1 | 1 |
| kompa__dfxtp_1 | 4 |
| kompa__dlxtp_1 | 1 |
| kompa__edfxtp_1 | 4 |
| kompa__par4_1 | 1 |
| kompa__xnor2_1 | 1 |
| kompa__xor2_1 | 6 |

### gcd

Mapped completely.

| cell | count |
|---|---|
| kompa__a21o_1 | 1 |
| kompa__a21oi_1 | 3 |
| kompa__a22o_1 | 1 |
| kompa__and2_1 | 1 |
| kompa__and3_1 | 1 |
| kompa__clkinv_1 | 29 |
| kompa__dfxtp_1 | 3 |
| kompa__edfxtp_1 | 32 |
| kompa__maj3_1 | 9 |
| kompa__mux2_1 | 5 |
| kompa__nand2_1 | 36 |
| kompa__nand3_1 | 1 |
| kompa__nand4_1 | 18 |
| kompa__nor2_1 | 5 |
| kompa__nor4_1 | 3 |
| kompa__o211ai_1 | 19 |
| kompa__o21ai_1 | 16 |
| kompa__or3_1 | 1 |
| kompa__xnor2_1 | 22 |
| kompa__xor2_1 | 9 |
