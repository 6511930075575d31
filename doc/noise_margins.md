# Noise margins

Each row of the corner tables gives the figures of one pin's DC transfer curve, swept from 0 to VDD in steps of VDD/2000 with the output unloaded at ngspice's default gmin of 1e-12 S, in the side state with the least noise margin, where a state whose curve has no square counts as the least. VIL and VIH are the inputs at which the gain magnitude first and last equals 1, NM is the side of the largest square nested between the curve and its mirror in the smaller lobe, and the chain limits are the inputs at which the end of a chain of the kit's reference inverters behind the cell flips (ovmargin architecture, section Transfer curves). The benchmark margin, at ngspice's default gmin of 1e-12 S, is the smallest square of the butterfly of the kit's NAND2 and mirrored NOR2 over both lobes and all four pairings of the swept pins (ovmargin architecture, section NAND2/NOR2 benchmark).

## sky130hd

### Transfer curves at tt_025C_0v30 (VDD 0.30 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N | X | !A2_N&!B1&B2 | 3 | negative_unate | 297.4 | 0.5 | 168.2 | 135.5 | 176.6 | 14.5 | 135.0 | 120.7 | 116.0 | 161.4 | 161.3 |  |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N | X | !A1_N&B1&!B2 | 3 | negative_unate | 297.4 | 0.4 | 127.0 | 93.8 | 137.1 | 12.2 | 93.4 | 160.3 | 103.6 | 117.3 | 117.2 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B1 | X | A1_N&!A2_N&B2 | 3 | positive_unate | 297.2 | 0.5 | 167.1 | 89.7 | 175.0 | 4.19 | 89.2 | 122.2 | 75.4 | 125.4 | 125.0 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B2 | X | A1_N&A2_N&B1 | 3 | positive_unate | 297.2 | 0.4 | 182.2 | 131.8 | 190.9 | 7.89 | 131.4 | 106.3 | 94.4 | 159.2 | 158.9 |  |
| sky130_fd_sc_hd__mux2i_2 | A0 | Y | A1&!S | 2 | negative_unate | 282.9 | 1.3 | 162.0 | 28.6 | 155.5 | 2.78 | 27.3 | 127.4 | 36.8 | 99.0 | 97.9 |  |
| sky130_fd_sc_hd__mux2i_2 | A1 | Y | A0&S | 2 | negative_unate | 282.8 | 1.3 | 162.0 | 28.6 | 155.5 | 2.78 | 27.3 | 127.3 | 36.8 | 99.0 | 97.9 |  |
| sky130_fd_sc_hd__mux2i_2 | S | Y | !A0&A1 | 2 | negative_unate | 282.9 | 1.7 | 174.1 | 33.5 | 169.8 | 2.48 | 31.8 | 113.1 | 37.4 | 113.4 | 112.2 |  |
| sky130_fd_sc_hd__fa_1 | A | COUT | !B&CIN | 2 | positive_unate | 297.0 | 0.5 | 181.6 | 94.3 | 189.7 | 4.09 | 93.8 | 107.4 | 75.8 | 136.9 | 136.3 |  |
| sky130_fd_sc_hd__fa_1 | B | COUT | !A&CIN | 2 | positive_unate | 297.2 | 0.5 | 147.7 | 74.0 | 151.5 | 5.35 | 73.5 | 145.7 | 62.0 | 103.5 | 103.1 |  |
| sky130_fd_sc_hd__fa_1 | CIN | COUT | !A&B | 2 | positive_unate | 297.2 | 0.5 | 164.4 | 85.2 | 171.1 | 4.24 | 84.7 | 126.1 | 71.0 | 119.2 | 118.8 |  |
| sky130_fd_sc_hd__fa_1 | A | SUM | !B&!CIN | 4 | positive_unate | 296.9 | 0.7 | 189.4 | 104.1 | 197.5 | 4.54 | 103.4 | 99.4 | 78.3 | 148.0 | 147.4 |  |
| sky130_fd_sc_hd__fa_1 | B | SUM | !A&!CIN | 4 | positive_unate | 296.9 | 0.7 | 177.2 | 81.5 | 184.0 | 3.25 | 80.8 | 112.9 | 64.4 | 122.8 | 122.2 |  |
| sky130_fd_sc_hd__fa_1 | CIN | SUM | !A&!B | 4 | positive_unate | 297.1 | 0.7 | 138.7 | 64.8 | 140.5 | 5.51 | 64.1 | 156.6 | 52.1 | 93.7 | 93.4 |  |
| sky130_fd_sc_hd__ebufn_4 | A | Z | !TE_B | 1 | positive_unate | 295.0 | 0.7 | 130.1 | 96.5 | 137.7 | 12.7 | 95.8 | 157.3 | 87.8 | 115.2 | 115.1 |  |
| sky130_fd_sc_hd__ebufn_4 | TE_B |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | no curve: enable pin: a disabled output floats at a leakage level, not a logic level, so it has no transfer curve |
| sky130_fd_sc_hd__inv_1 | A | Y | 1 | 1 | negative_unate | 297.5 | 0.3 | 147.4 | 62.8 | 151.4 | 3.89 | 62.5 | 146.0 | 69.2 | 115.2 | 114.7 |  |
| sky130_fd_sc_hd__buf_1 | A | X | 1 | 1 | positive_unate | 298.2 | 0.5 | 140.9 | 106.2 | 149.6 | 12.0 | 105.6 | 148.6 | 97.4 | 125.9 | 125.8 |  |
| sky130_fd_sc_hd__nand2_1 | A | Y | B | 1 | negative_unate | 297.5 | 1.3 | 169.7 | 66.7 | 171.5 | 2.88 | 65.5 | 126.0 | 65.3 | 132.3 | 131.7 |  |
| sky130_fd_sc_hd__nand2_1 | B | Y | A | 1 | negative_unate | 295.0 | 1.3 | 165.4 | 48.8 | 163.4 | 3.10 | 47.5 | 131.7 | 52.7 | 114.6 | 113.8 |  |
| sky130_fd_sc_hd__nor2_1 | A | Y | !B | 1 | negative_unate | 288.9 | 0.5 | 158.2 | 46.3 | 158.7 | 2.75 | 45.8 | 130.2 | 52.9 | 114.2 | 113.4 |  |
| sky130_fd_sc_hd__nor2_1 | B | Y | !A | 1 | negative_unate | 288.9 | 0.3 | 143.3 | 41.3 | 145.1 | 3.13 | 40.9 | 143.8 | 52.7 | 101.8 | 101.1 |  |

Run: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v40 (VDD 0.40 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N | X | !A2_N&!B1&!B2 | 3 | negative_unate | 399.8 | 0.0 | 182.7 | 178.7 | 185.4 | 286 | 178.7 | 214.5 | 181.2 | 182.2 | 182.2 |  |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N | X | !A1_N&!B1&!B2 | 3 | negative_unate | 399.8 | 0.0 | 174.3 | 170.4 | 176.8 | 301 | 170.4 | 223.0 | 173.0 | 173.8 | 173.8 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B1 | X | A1_N&!A2_N&B2 | 3 | positive_unate | 399.8 | 0.0 | 184.8 | 168.1 | 193.3 | 42.6 | 168.1 | 206.6 | 163.9 | 179.2 | 179.2 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B2 | X | A1_N&!A2_N&B1 | 3 | positive_unate | 399.8 | 0.0 | 194.6 | 178.4 | 202.5 | 46.1 | 178.3 | 197.3 | 173.7 | 189.7 | 189.7 |  |
| sky130_fd_sc_hd__mux2i_2 | A0 | Y | A1&!S | 2 | negative_unate | 398.8 | 0.1 | 186.2 | 109.3 | 197.7 | 6.51 | 109.2 | 201.1 | 117.6 | 156.2 | 156.2 |  |
| sky130_fd_sc_hd__mux2i_2 | A1 | Y | A0&S | 2 | negative_unate | 398.8 | 0.1 | 186.2 | 109.3 | 197.7 | 6.50 | 109.2 | 201.1 | 117.6 | 156.2 | 156.2 |  |
| sky130_fd_sc_hd__mux2i_2 | S | Y | !A0&A1 | 2 | negative_unate | 398.8 | 0.2 | 189.5 | 114.6 | 200.1 | 8.45 | 114.4 | 198.8 | 120.2 | 158.6 | 158.6 |  |
| sky130_fd_sc_hd__fa_1 | A | COUT | !B&CIN | 2 | positive_unate | 399.8 | 0.0 | 185.7 | 165.5 | 195.0 | 33.6 | 165.5 | 204.8 | 160.6 | 178.7 | 178.7 |  |
| sky130_fd_sc_hd__fa_1 | B | COUT | !A&CIN | 2 | positive_unate | 399.8 | 0.0 | 173.6 | 155.1 | 182.5 | 37.8 | 155.1 | 217.3 | 150.7 | 167.4 | 167.4 |  |
| sky130_fd_sc_hd__fa_1 | CIN | COUT | !A&B | 2 | positive_unate | 399.8 | 0.0 | 180.7 | 160.6 | 189.8 | 34.0 | 160.5 | 210.0 | 155.6 | 173.9 | 173.9 |  |
| sky130_fd_sc_hd__fa_1 | A | SUM | !B&!CIN | 4 | positive_unate | 399.8 | 0.0 | 189.6 | 168.1 | 199.3 | 30.9 | 168.1 | 200.5 | 162.7 | 182.0 | 182.0 |  |
| sky130_fd_sc_hd__fa_1 | B | SUM | !A&!CIN | 4 | positive_unate | 399.8 | 0.0 | 180.1 | 159.7 | 189.7 | 32.6 | 159.6 | 210.1 | 154.9 | 172.8 | 172.8 |  |
| sky130_fd_sc_hd__fa_1 | CIN | SUM | !A&!B | 4 | positive_unate | 399.8 | 0.0 | 168.9 | 150.5 | 177.9 | 37.6 | 150.5 | 221.9 | 146.1 | 162.5 | 162.5 |  |
| sky130_fd_sc_hd__ebufn_4 | A | Z | !TE_B | 1 | positive_unate | 399.6 | 0.1 | 165.0 | 153.0 | 171.2 | 70.5 | 153.0 | 228.4 | 149.7 | 161.7 | 161.7 |  |
| sky130_fd_sc_hd__ebufn_4 | TE_B |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | no curve: enable pin: a disabled output floats at a leakage level, not a logic level, so it has no transfer curve |
| sky130_fd_sc_hd__inv_1 | A | Y | 1 | 1 | negative_unate | 399.8 | 0.0 | 181.1 | 123.6 | 193.2 | 8.67 | 123.5 | 206.6 | 131.9 | 161.7 | 161.7 |  |
| sky130_fd_sc_hd__buf_1 | A | X | 1 | 1 | positive_unate | 399.9 | 0.0 | 177.3 | 165.3 | 183.6 | 70.7 | 165.2 | 216.3 | 161.9 | 174.1 | 174.1 |  |
| sky130_fd_sc_hd__nand2_1 | A | Y | B | 1 | negative_unate | 399.8 | 0.1 | 189.6 | 124.4 | 201.1 | 7.40 | 124.3 | 198.7 | 129.7 | 166.6 | 166.6 |  |
| sky130_fd_sc_hd__nand2_1 | B | Y | A | 1 | negative_unate | 399.6 | 0.1 | 187.5 | 121.2 | 199.1 | 8.51 | 121.1 | 200.5 | 126.8 | 161.2 | 161.2 |  |
| sky130_fd_sc_hd__nor2_1 | A | Y | !B | 1 | negative_unate | 399.2 | 0.1 | 182.0 | 117.5 | 193.3 | 8.65 | 117.4 | 205.9 | 125.5 | 159.3 | 159.3 |  |
| sky130_fd_sc_hd__nor2_1 | B | Y | !A | 1 | negative_unate | 399.2 | 0.0 | 179.7 | 116.0 | 191.9 | 7.48 | 115.9 | 207.3 | 125.8 | 157.8 | 157.8 |  |

Run: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v50 (VDD 0.50 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N | X | !A2_N&!B1&!B2 | 3 | negative_unate | 500.0 | 0.0 | 228.2 | 227.2 | 228.9 | 1680 | 227.2 | 271.1 | 227.9 | 228.1 | 228.1 |  |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N | X | !A1_N&!B1&!B2 | 3 | negative_unate | 500.0 | 0.0 | 227.0 | 225.9 | 227.8 | 1620 | 225.9 | 272.2 | 226.7 | 226.9 | 226.9 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B1 | X | A1_N&!A2_N&B2 | 3 | positive_unate | 500.0 | 0.0 | 229.9 | 224.8 | 234.1 | 221 | 224.8 | 265.8 | 223.8 | 228.6 | 228.6 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B2 | X | A1_N&!A2_N&B1 | 3 | positive_unate | 500.0 | 0.0 | 232.4 | 225.4 | 236.8 | 168 | 225.4 | 263.2 | 223.8 | 230.8 | 230.8 |  |
| sky130_fd_sc_hd__mux2i_2 | A0 | Y | A1&!S | 2 | negative_unate | 499.9 | 0.0 | 229.6 | 172.4 | 244.6 | 11.2 | 172.4 | 255.3 | 181.4 | 210.2 | 210.2 |  |
| sky130_fd_sc_hd__mux2i_2 | A1 | Y | A0&S | 2 | negative_unate | 499.9 | 0.0 | 229.6 | 172.4 | 244.6 | 11.2 | 172.4 | 255.3 | 181.4 | 210.2 | 210.2 |  |
| sky130_fd_sc_hd__mux2i_2 | S | Y | !A0&A1 | 2 | negative_unate | 499.9 | 0.0 | 224.9 | 179.5 | 239.5 | 29.7 | 179.5 | 260.4 | 187.0 | 208.5 | 208.5 |  |
| sky130_fd_sc_hd__fa_1 | A | COUT | !B&CIN | 2 | positive_unate | 500.0 | 0.0 | 229.5 | 223.6 | 234.2 | 184 | 223.6 | 265.8 | 222.4 | 228.0 | 228.0 |  |
| sky130_fd_sc_hd__fa_1 | B | COUT | !A&CIN | 2 | positive_unate | 500.0 | 0.0 | 227.5 | 220.4 | 232.5 | 156 | 220.4 | 267.5 | 219.0 | 225.7 | 225.7 |  |
| sky130_fd_sc_hd__fa_1 | CIN | COUT | !A&B | 2 | positive_unate | 500.0 | 0.0 | 229.3 | 220.5 | 234.7 | 123 | 220.5 | 265.2 | 218.6 | 227.2 | 227.2 |  |
| sky130_fd_sc_hd__fa_1 | A | SUM | !B&!CIN | 4 | positive_unate | 500.0 | 0.0 | 230.4 | 224.3 | 235.4 | 174 | 224.3 | 264.6 | 223.0 | 228.8 | 228.8 |  |
| sky130_fd_sc_hd__fa_1 | B | SUM | !A&!CIN | 4 | positive_unate | 500.0 | 0.0 | 227.8 | 221.8 | 232.7 | 179 | 221.8 | 267.3 | 220.6 | 226.2 | 226.2 |  |
| sky130_fd_sc_hd__fa_1 | CIN | SUM | !A&!B | 4 | positive_unate | 500.0 | 0.0 | 225.9 | 218.8 | 231.1 | 152 | 218.7 | 268.9 | 217.3 | 224.1 | 224.1 |  |
| sky130_fd_sc_hd__ebufn_4 | A | Z | !TE_B | 1 | positive_unate | 500.0 | 0.0 | 213.6 | 206.0 | 218.3 | 153 | 206.0 | 281.7 | 204.2 | 211.9 | 211.9 |  |
| sky130_fd_sc_hd__ebufn_4 | TE_B |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | no curve: enable pin: a disabled output floats at a leakage level, not a logic level, so it has no transfer curve |
| sky130_fd_sc_hd__inv_1 | A | Y | 1 | 1 | negative_unate | 500.0 | 0.0 | 228.3 | 177.0 | 243.0 | 12.6 | 177.0 | 257.0 | 186.3 | 211.9 | 211.9 |  |
| sky130_fd_sc_hd__buf_1 | A | X | 1 | 1 | positive_unate | 500.0 | 0.0 | 225.9 | 218.5 | 230.4 | 164 | 218.4 | 269.6 | 216.7 | 224.3 | 224.3 |  |
| sky130_fd_sc_hd__nand2_1 | A | Y | B | 1 | negative_unate | 500.0 | 0.0 | 230.6 | 177.2 | 245.3 | 12.0 | 177.2 | 254.7 | 185.4 | 213.2 | 213.2 |  |
| sky130_fd_sc_hd__nand2_1 | B | Y | A | 1 | negative_unate | 500.0 | 0.0 | 230.0 | 181.9 | 244.9 | 17.6 | 181.9 | 255.1 | 188.9 | 212.2 | 212.2 |  |
| sky130_fd_sc_hd__nor2_1 | A | Y | !B | 1 | negative_unate | 499.9 | 0.0 | 222.7 | 175.1 | 237.0 | 17.4 | 175.1 | 262.9 | 184.8 | 208.4 | 208.4 |  |
| sky130_fd_sc_hd__nor2_1 | B | Y | !A | 1 | negative_unate | 499.9 | 0.0 | 227.9 | 174.8 | 242.7 | 12.0 | 174.7 | 257.3 | 184.4 | 210.8 | 210.8 |  |

Run: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_1v80 (VDD 1.80 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N | X | !A2_N&!B1&!B2 | 3 | negative_unate | 1800.0 | 0.0 | 778.5 | 777.2 | 779.8 | 1890 | 777.2 | 1020.2 | 777.7 | 778.1 | 778.1 |  |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N | X | !A1_N&!B1&!B2 | 3 | negative_unate | 1800.0 | 0.0 | 770.3 | 769.1 | 771.7 | 1970 | 769.1 | 1028.3 | 769.6 | 770.0 | 770.0 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B1 | X | !A1_N&A2_N&B2 | 3 | positive_unate | 1800.0 | 0.0 | 780.6 | 774.3 | 787.5 | 631 | 774.3 | 1012.5 | 773.5 | 778.9 | 778.9 |  |
| sky130_fd_sc_hd__a2bb2o_1 | B2 | X | !A1_N&A2_N&B1 | 3 | positive_unate | 1800.0 | 0.0 | 785.3 | 774.9 | 792.3 | 522 | 774.9 | 1007.7 | 772.9 | 783.3 | 783.3 |  |
| sky130_fd_sc_hd__mux2i_2 | A0 | Y | !A1&!S | 2 | negative_unate | 1800.0 | 0.0 | 830.2 | 689.8 | 868.7 | 19.0 | 689.8 | 931.3 | 721.1 | 790.9 | 790.9 |  |
| sky130_fd_sc_hd__mux2i_2 | A1 | Y | !A0&S | 2 | negative_unate | 1800.0 | 0.0 | 830.2 | 689.8 | 868.7 | 19.0 | 689.8 | 931.3 | 721.1 | 790.9 | 790.9 |  |
| sky130_fd_sc_hd__mux2i_2 | S | Y | !A0&A1 | 2 | negative_unate | 1800.0 | 0.0 | 817.1 | 711.5 | 853.9 | 85.8 | 711.4 | 946.1 | 744.1 | 790.3 | 790.3 |  |
| sky130_fd_sc_hd__fa_1 | A | COUT | !B&CIN | 2 | positive_unate | 1800.0 | 0.0 | 780.6 | 774.3 | 787.5 | 631 | 774.3 | 1012.5 | 773.5 | 778.9 | 778.9 |  |
| sky130_fd_sc_hd__fa_1 | B | COUT | !A&CIN | 2 | positive_unate | 1800.0 | 0.0 | 772.6 | 763.1 | 781.3 | 440 | 763.1 | 1018.7 | 762.3 | 770.4 | 770.4 |  |
| sky130_fd_sc_hd__fa_1 | CIN | COUT | !A&B | 2 | positive_unate | 1800.0 | 0.0 | 777.1 | 763.8 | 786.0 | 385 | 763.8 | 1014.0 | 761.3 | 774.6 | 774.6 |  |
| sky130_fd_sc_hd__fa_1 | A | SUM | !B&!CIN | 4 | positive_unate | 1800.0 | 0.0 | 778.8 | 772.7 | 785.8 | 630 | 772.7 | 1014.2 | 772.0 | 777.2 | 777.2 |  |
| sky130_fd_sc_hd__fa_1 | B | SUM | !A&!CIN | 4 | positive_unate | 1800.0 | 0.0 | 768.0 | 761.2 | 775.3 | 582 | 761.2 | 1024.7 | 760.8 | 766.2 | 766.2 |  |
| sky130_fd_sc_hd__fa_1 | CIN | SUM | !A&!B | 4 | positive_unate | 1800.0 | 0.0 | 762.2 | 752.9 | 771.0 | 436 | 752.9 | 1029.0 | 752.0 | 760.0 | 760.0 |  |
| sky130_fd_sc_hd__ebufn_4 | A | Z | !TE_B | 1 | positive_unate | 1800.0 | 0.0 | 800.4 | 784.4 | 810.9 | 337 | 784.4 | 989.1 | 781.1 | 797.6 | 797.6 |  |
| sky130_fd_sc_hd__ebufn_4 | TE_B |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | no curve: enable pin: a disabled output floats at a leakage level, not a logic level, so it has no transfer curve |
| sky130_fd_sc_hd__inv_1 | A | Y | 1 | 1 | negative_unate | 1800.0 | 0.0 | 836.3 | 696.2 | 875.7 | 18.5 | 696.1 | 924.3 | 726.9 | 797.2 | 797.2 |  |
| sky130_fd_sc_hd__buf_1 | A | X | 1 | 1 | positive_unate | 1800.0 | 0.0 | 805.9 | 791.0 | 815.8 | 347 | 791.0 | 984.2 | 788.1 | 803.1 | 803.1 |  |
| sky130_fd_sc_hd__nand2_1 | A | Y | B | 1 | negative_unate | 1800.0 | 0.0 | 842.7 | 702.0 | 882.5 | 18.4 | 702.0 | 917.5 | 729.0 | 803.9 | 803.9 |  |
| sky130_fd_sc_hd__nand2_1 | B | Y | A | 1 | negative_unate | 1800.0 | 0.0 | 837.1 | 719.0 | 878.0 | 34.1 | 718.9 | 922.0 | 741.2 | 798.7 | 798.7 |  |
| sky130_fd_sc_hd__nor2_1 | A | Y | !B | 1 | negative_unate | 1800.0 | 0.0 | 816.5 | 688.0 | 852.2 | 29.0 | 688.0 | 947.8 | 728.7 | 788.9 | 788.9 |  |
| sky130_fd_sc_hd__nor2_1 | B | Y | !A | 1 | negative_unate | 1800.0 | 0.0 | 824.1 | 684.0 | 862.4 | 19.1 | 684.0 | 937.6 | 719.1 | 784.6 | 784.6 |  |

Run: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_1v80 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### NAND2/NOR2 benchmark

The NAND2 is sky130_fd_sc_hd__nand2_1 and the NOR2 is sky130_fd_sc_hd__nor2_1. The high lobe is the one where the NAND2 output is high, and each pairing column gives the smaller lobe of that pairing.

| corner | VDD (V) | margin (mV) | margin (% of VDD) | least pairing | lobe | NAND2 A with NOR2 A (mV) | NAND2 A with NOR2 B (mV) | NAND2 B with NOR2 A (mV) | NAND2 B with NOR2 B (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v30 | 0.30 | 45.4 | 15.1 | NAND2 A with NOR2 B | low | 49.4 | 45.4 | 50.1 | 46.0 |
| tt_025C_0v40 | 0.40 | 122.7 | 30.7 | NAND2 A with NOR2 B | low | 124.2 | 122.7 | 124.4 | 122.8 |
| tt_025C_0v50 | 0.50 | 183.3 | 36.7 | NAND2 A with NOR2 B | low | 183.7 | 183.3 | 183.7 | 183.3 |
| tt_025C_1v80 | 1.80 | 715.2 | 39.7 | NAND2 A with NOR2 B | low | 719.8 | 715.2 | 720.0 | 715.4 |

Runs:

- tt_025C_0v30: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v50: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_1v80: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_1v80 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Closed-loop check

Each loop closes two gates with a DC noise source in series with each input, and a bisection on the source finds where the loop loses its state. That figure is compared with the largest square of the same lobe.

| corner | loop | state | square (mV) | loop figure (mV) | difference (mV) | limit (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v40 | sky130_fd_sc_hd__nand2_1 A when B | high | 129.652 | 129.657 | 0.005 | 2.000 | pass |
| tt_025C_0v40 | sky130_fd_sc_hd__nand2_1 A when B | low | 129.652 | 129.657 | 0.005 | 2.000 | pass |
| tt_025C_0v40 | sky130_fd_sc_hd__a2bb2o_1 B1 when !A1_N&A2_N&B2 | high | 200.378 | 200.409 | 0.031 | 2.000 | pass |
| tt_025C_0v40 | sky130_fd_sc_hd__a2bb2o_1 B1 when !A1_N&A2_N&B2 | low | 163.925 | 163.983 | 0.058 | 2.000 | pass |
| tt_025C_0v40 | benchmark sky130_fd_sc_hd__nand2_1 A with sky130_fd_sc_hd__nor2_1 B | high | 132.922 | 132.929 | 0.006 | 2.000 | pass |
| tt_025C_0v40 | benchmark sky130_fd_sc_hd__nand2_1 A with sky130_fd_sc_hd__nor2_1 B | low | 122.651 | 122.650 | 0.001 | 2.000 | pass |

Runs:

- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Butterflies

![NAND2/NOR2 butterfly of sky130hd tt_025C_0v30](figures/butterfly_sky130hd_tt_025C_0v30.png)

Butterfly of sky130hd tt_025C_0v30, NAND2 A with NOR2 B, made by `ovmargin butterfly --build build/sky130hd/tt_025C_0v30 --out doc/figures/butterfly_sky130hd_tt_025C_0v30.png`.

![NAND2/NOR2 butterfly of sky130hd tt_025C_0v40](figures/butterfly_sky130hd_tt_025C_0v40.png)

Butterfly of sky130hd tt_025C_0v40, NAND2 A with NOR2 B, made by `ovmargin butterfly --build build/sky130hd/tt_025C_0v40 --out doc/figures/butterfly_sky130hd_tt_025C_0v40.png`.

## ihp-sg13g2

### Transfer curves at tt_025C_0v30 (VDD 0.30 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_a21oi_2 | A1 | Y | A2&!B1 | 1 | negative_unate | 300.0 | 0.2 | 184.4 | 146.2 | 193.5 | 16.6 | 146.0 | 106.5 | 106.7 | 169.6 | 169.6 |  |
| sg13g2_a21oi_2 | A2 | Y | A1&!B1 | 1 | negative_unate | 300.0 | 0.2 | 184.4 | 152.2 | 193.5 | 35.5 | 152.0 | 106.5 | 108.5 | 172.2 | 172.2 |  |
| sg13g2_a21oi_2 | B1 | Y | !A1&A2 | 3 | negative_unate | 300.0 | 0.0 | 184.9 | 145.1 | 194.3 | 13.8 | 145.0 | 105.6 | 106.2 | 168.6 | 168.6 |  |
| sg13g2_xor2_1 | A | X | B | 2 | negative_unate | 300.0 | 0.2 | 184.4 | 152.2 | 193.5 | 35.5 | 152.0 | 106.5 | 108.5 | 172.2 | 172.2 |  |
| sg13g2_xor2_1 | B | X | A | 2 | negative_unate | 300.0 | 0.2 | 184.4 | 146.2 | 193.5 | 16.6 | 146.0 | 106.5 | 106.7 | 169.6 | 169.6 |  |
| sg13g2_inv_1 | A | Y | 1 | 1 | negative_unate | 300.0 | 0.0 | 185.3 | 145.6 | 194.7 | 13.9 | 145.5 | 105.3 | 106.3 | 169.0 | 169.0 |  |
| sg13g2_buf_1 | A | X | 1 | 1 | positive_unate | 300.0 | 0.0 | 172.0 | 166.0 | 175.7 | 191 | 165.9 | 124.3 | 122.9 | 171.0 | 171.0 |  |
| sg13g2_nand2_1 | A | Y | B | 1 | negative_unate | 300.0 | 0.2 | 187.1 | 146.7 | 196.3 | 13.7 | 146.5 | 103.7 | 105.2 | 170.4 | 170.4 |  |
| sg13g2_nand2_1 | B | Y | A | 1 | negative_unate | 300.0 | 0.2 | 187.1 | 152.7 | 196.3 | 25.8 | 152.5 | 103.7 | 106.9 | 173.0 | 173.0 |  |
| sg13g2_nor2_1 | A | Y | !B | 1 | negative_unate | 300.0 | 0.0 | 182.7 | 145.0 | 192.0 | 16.7 | 145.0 | 108.0 | 107.8 | 168.3 | 168.3 |  |
| sg13g2_nor2_1 | B | Y | !A | 1 | negative_unate | 300.0 | 0.0 | 184.9 | 145.0 | 194.3 | 13.8 | 145.0 | 105.6 | 106.2 | 168.6 | 168.6 |  |

Run: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v40 (VDD 0.40 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_a21oi_2 | A1 | Y | A2&!B1 | 1 | negative_unate | 400.0 | 0.0 | 230.0 | 190.9 | 242.3 | 19.7 | 190.9 | 157.6 | 156.3 | 216.7 | 216.7 |  |
| sg13g2_a21oi_2 | A2 | Y | A1&!B1 | 1 | negative_unate | 400.0 | 0.0 | 230.0 | 198.6 | 242.3 | 54.5 | 198.6 | 157.7 | 158.7 | 219.6 | 219.6 |  |
| sg13g2_a21oi_2 | B1 | Y | !A1&A2 | 3 | negative_unate | 400.0 | 0.0 | 232.7 | 190.6 | 245.3 | 15.7 | 190.6 | 154.7 | 154.3 | 216.8 | 216.8 |  |
| sg13g2_xor2_1 | A | X | B | 2 | negative_unate | 400.0 | 0.0 | 230.0 | 198.6 | 242.3 | 54.5 | 198.6 | 157.7 | 158.7 | 219.6 | 219.6 |  |
| sg13g2_xor2_1 | B | X | A | 2 | negative_unate | 400.0 | 0.0 | 230.0 | 190.9 | 242.3 | 19.7 | 190.9 | 157.6 | 156.3 | 216.7 | 216.7 |  |
| sg13g2_inv_1 | A | Y | 1 | 1 | negative_unate | 400.0 | 0.0 | 232.8 | 190.8 | 245.4 | 15.7 | 190.8 | 154.6 | 154.4 | 216.9 | 216.9 |  |
| sg13g2_buf_1 | A | X | 1 | 1 | positive_unate | 400.0 | 0.0 | 219.6 | 214.3 | 223.2 | 251 | 214.3 | 176.8 | 175.6 | 218.8 | 218.8 |  |
| sg13g2_nand2_1 | A | Y | B | 1 | negative_unate | 400.0 | 0.0 | 233.3 | 191.1 | 245.8 | 15.7 | 191.1 | 154.2 | 154.1 | 217.3 | 217.3 |  |
| sg13g2_nand2_1 | B | Y | A | 1 | negative_unate | 400.0 | 0.0 | 233.3 | 198.8 | 245.8 | 34.5 | 198.8 | 154.2 | 156.4 | 220.2 | 220.2 |  |
| sg13g2_nor2_1 | A | Y | !B | 1 | negative_unate | 400.0 | 0.0 | 229.6 | 190.6 | 241.9 | 19.7 | 190.6 | 158.1 | 156.6 | 216.4 | 216.4 |  |
| sg13g2_nor2_1 | B | Y | !A | 1 | negative_unate | 400.0 | 0.0 | 232.7 | 190.6 | 245.3 | 15.7 | 190.6 | 154.7 | 154.3 | 216.8 | 216.8 |  |

Run: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v50 (VDD 0.50 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_a21oi_2 | A1 | Y | A2&!B1 | 1 | negative_unate | 500.0 | 0.0 | 277.5 | 236.4 | 291.9 | 21.6 | 236.4 | 208.1 | 205.1 | 264.3 | 264.3 |  |
| sg13g2_a21oi_2 | A2 | Y | A1&!B1 | 1 | negative_unate | 500.0 | 0.0 | 277.5 | 245.2 | 291.9 | 69.1 | 245.2 | 208.1 | 208.0 | 267.3 | 267.3 |  |
| sg13g2_a21oi_2 | B1 | Y | !A1&A2 | 3 | negative_unate | 500.0 | 0.0 | 281.3 | 236.3 | 296.1 | 17.3 | 236.3 | 203.9 | 202.4 | 264.7 | 264.7 |  |
| sg13g2_xor2_1 | A | X | B | 2 | negative_unate | 500.0 | 0.0 | 277.5 | 245.2 | 291.9 | 69.1 | 245.2 | 208.1 | 208.0 | 267.3 | 267.3 |  |
| sg13g2_xor2_1 | B | X | A | 2 | negative_unate | 500.0 | 0.0 | 277.5 | 236.4 | 291.9 | 21.6 | 236.4 | 208.1 | 205.1 | 264.3 | 264.3 |  |
| sg13g2_inv_1 | A | Y | 1 | 1 | negative_unate | 500.0 | 0.0 | 281.4 | 236.4 | 296.1 | 17.3 | 236.4 | 203.9 | 202.5 | 264.8 | 264.8 |  |
| sg13g2_buf_1 | A | X | 1 | 1 | positive_unate | 500.0 | 0.0 | 267.3 | 262.1 | 270.9 | 298 | 262.1 | 229.1 | 228.0 | 266.5 | 266.5 |  |
| sg13g2_nand2_1 | A | Y | B | 1 | negative_unate | 500.0 | 0.0 | 281.6 | 236.5 | 296.3 | 17.3 | 236.5 | 203.7 | 202.3 | 265.0 | 265.0 |  |
| sg13g2_nand2_1 | B | Y | A | 1 | negative_unate | 500.0 | 0.0 | 281.5 | 245.3 | 296.3 | 39.0 | 245.3 | 203.7 | 205.1 | 267.9 | 267.9 |  |
| sg13g2_nor2_1 | A | Y | !B | 1 | negative_unate | 500.0 | 0.0 | 277.4 | 236.3 | 291.8 | 21.6 | 236.3 | 208.2 | 205.2 | 264.2 | 264.2 |  |
| sg13g2_nor2_1 | B | Y | !A | 1 | negative_unate | 500.0 | 0.0 | 281.3 | 236.3 | 296.1 | 17.3 | 236.3 | 203.9 | 202.4 | 264.7 | 264.7 |  |

Run: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_1v20 (VDD 1.20 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_a21oi_2 | A1 | Y | A2&!B1 | 1 | negative_unate | 1200.0 | 0.0 | 635.3 | 530.1 | 669.1 | 27.1 | 530.1 | 530.9 | 479.8 | 609.5 | 609.5 |  |
| sg13g2_a21oi_2 | A2 | Y | A1&!B1 | 1 | negative_unate | 1200.0 | 0.0 | 630.6 | 539.1 | 665.1 | 45.1 | 539.1 | 534.9 | 487.7 | 605.7 | 605.7 |  |
| sg13g2_a21oi_2 | B1 | Y | A1&!A2 | 3 | negative_unate | 1200.0 | 0.0 | 630.9 | 516.6 | 665.2 | 17.4 | 516.6 | 534.8 | 476.6 | 593.6 | 593.6 |  |
| sg13g2_xor2_1 | A | X | B | 2 | negative_unate | 1200.0 | 0.0 | 630.6 | 539.1 | 665.1 | 45.1 | 539.1 | 534.9 | 487.7 | 605.7 | 605.7 |  |
| sg13g2_xor2_1 | B | X | A | 2 | negative_unate | 1200.0 | 0.0 | 635.3 | 530.1 | 669.1 | 27.1 | 530.1 | 530.9 | 479.8 | 609.5 | 609.5 |  |
| sg13g2_inv_1 | A | Y | 1 | 1 | negative_unate | 1200.0 | 0.0 | 642.6 | 529.2 | 677.7 | 17.3 | 529.2 | 522.3 | 479.3 | 605.6 | 605.6 |  |
| sg13g2_buf_1 | A | X | 1 | 1 | positive_unate | 1200.0 | 0.0 | 609.6 | 595.5 | 620.0 | 300 | 595.5 | 580.0 | 577.7 | 607.4 | 607.4 |  |
| sg13g2_nand2_1 | A | Y | B | 1 | negative_unate | 1200.0 | 0.0 | 650.5 | 537.3 | 685.9 | 17.2 | 537.3 | 514.1 | 476.4 | 613.1 | 613.1 |  |
| sg13g2_nand2_1 | B | Y | A | 1 | negative_unate | 1200.0 | 0.0 | 645.4 | 545.7 | 681.6 | 28.3 | 545.7 | 518.4 | 483.8 | 609.2 | 609.2 |  |
| sg13g2_nor2_1 | A | Y | !B | 1 | negative_unate | 1200.0 | 0.0 | 628.2 | 521.7 | 661.7 | 26.0 | 521.7 | 538.3 | 481.8 | 602.0 | 602.0 |  |
| sg13g2_nor2_1 | B | Y | !A | 1 | negative_unate | 1200.0 | 0.0 | 630.9 | 516.6 | 665.2 | 17.4 | 516.6 | 534.8 | 476.6 | 593.6 | 593.6 |  |

Run: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_1v20 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### NAND2/NOR2 benchmark

The NAND2 is sg13g2_nand2_1 and the NOR2 is sg13g2_nor2_1. The high lobe is the one where the NAND2 output is high, and each pairing column gives the smaller lobe of that pairing.

| corner | VDD (V) | margin (mV) | margin (% of VDD) | least pairing | lobe | NAND2 A with NOR2 A (mV) | NAND2 A with NOR2 B (mV) | NAND2 B with NOR2 A (mV) | NAND2 B with NOR2 B (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v30 | 0.30 | 104.7 | 34.9 | NAND2 A with NOR2 A | low | 104.7 | 104.7 | 104.7 | 104.7 |
| tt_025C_0v40 | 0.40 | 153.9 | 38.5 | NAND2 A with NOR2 B | low | 153.9 | 153.9 | 153.9 | 153.9 |
| tt_025C_0v50 | 0.50 | 202.2 | 40.4 | NAND2 A with NOR2 B | low | 202.2 | 202.2 | 202.3 | 202.3 |
| tt_025C_1v20 | 1.20 | 466.2 | 38.9 | NAND2 A with NOR2 B | low | 467.4 | 466.2 | 468.7 | 467.4 |

Runs:

- tt_025C_0v30: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v50: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_1v20: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_1v20 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Closed-loop check

Each loop closes two gates with a DC noise source in series with each input, and a bisection on the source finds where the loop loses its state. That figure is compared with the largest square of the same lobe.

| corner | loop | state | square (mV) | loop figure (mV) | difference (mV) | limit (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v40 | sg13g2_nand2_1 A when B | high | 154.080 | 154.083 | 0.003 | 2.000 | pass |
| tt_025C_0v40 | sg13g2_nand2_1 A when B | low | 154.080 | 154.083 | 0.003 | 2.000 | pass |
| tt_025C_0v40 | sg13g2_buf_1 A when 1 | high | 175.570 | 175.604 | 0.034 | 2.000 | pass |
| tt_025C_0v40 | sg13g2_buf_1 A when 1 | low | 212.956 | 212.994 | 0.038 | 2.000 | pass |
| tt_025C_0v40 | benchmark sg13g2_nand2_1 A with sg13g2_nor2_1 B | high | 154.516 | 154.523 | 0.007 | 2.000 | pass |
| tt_025C_0v40 | benchmark sg13g2_nand2_1 A with sg13g2_nor2_1 B | low | 153.906 | 153.912 | 0.006 | 2.000 | pass |

Runs:

- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=ihp-sg13g2 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Butterflies

![NAND2/NOR2 butterfly of ihp-sg13g2 tt_025C_0v30](figures/butterfly_ihp-sg13g2_tt_025C_0v30.png)

Butterfly of ihp-sg13g2 tt_025C_0v30, NAND2 A with NOR2 A, made by `ovmargin butterfly --build build/ihp-sg13g2/tt_025C_0v30 --out doc/figures/butterfly_ihp-sg13g2_tt_025C_0v30.png`.

![NAND2/NOR2 butterfly of ihp-sg13g2 tt_025C_0v40](figures/butterfly_ihp-sg13g2_tt_025C_0v40.png)

Butterfly of ihp-sg13g2 tt_025C_0v40, NAND2 A with NOR2 B, made by `ovmargin butterfly --build build/ihp-sg13g2/tt_025C_0v40 --out doc/figures/butterfly_ihp-sg13g2_tt_025C_0v40.png`.

## asap7

### Transfer curves at tt_025C_0v30 (VDD 0.30 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| NAND2xp33_ASAP7_75t_R | A | Y | B | 1 | negative_unate | 300.0 | 0.0 | 154.4 | 130.9 | 163.9 | 41.9 | 130.9 | 136.1 | 122.6 | 146.4 | 146.4 |  |
| NAND2xp33_ASAP7_75t_R | B | Y | A | 1 | negative_unate | 300.0 | 0.0 | 154.4 | 129.6 | 163.9 | 31.6 | 129.6 | 136.1 | 121.8 | 146.1 | 146.1 |  |
| NOR2xp33_ASAP7_75t_R | A | Y | !B | 1 | negative_unate | 300.0 | 0.0 | 170.8 | 147.8 | 180.2 | 42.1 | 147.8 | 119.8 | 120.3 | 164.1 | 164.1 |  |
| NOR2xp33_ASAP7_75t_R | B | Y | !A | 1 | negative_unate | 300.0 | 0.0 | 172.4 | 147.7 | 182.0 | 31.8 | 147.7 | 118.0 | 119.1 | 164.2 | 164.2 |  |
| INVx1_ASAP7_75t_R | A | Y | 1 | 1 | negative_unate | 300.0 | 0.0 | 163.4 | 138.7 | 172.9 | 31.7 | 138.7 | 127.1 | 121.6 | 155.2 | 155.2 |  |
| BUFx2_ASAP7_75t_R | A | Y | 1 |  | positive_unate |  |  |  |  |  |  |  |  |  |  |  | refused: the output steps 274.1 mV against the arc's sense at 0.1536 V, more than 1% of VDD, so the DC solution is not single-valued there |

Run: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v40 (VDD 0.40 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| NAND2xp33_ASAP7_75t_R | A | Y | B | 1 | negative_unate | 400.0 | 0.0 | 203.6 | 179.8 | 215.2 | 52.5 | 179.8 | 184.8 | 171.1 | 196.2 | 196.2 |  |
| NAND2xp33_ASAP7_75t_R | B | Y | A | 1 | negative_unate | 400.0 | 0.0 | 203.7 | 178.2 | 215.3 | 36.7 | 178.2 | 184.7 | 170.1 | 196.1 | 196.1 |  |
| NOR2xp33_ASAP7_75t_R | A | Y | !B | 1 | negative_unate | 400.0 | 0.0 | 219.9 | 196.8 | 231.2 | 59.8 | 196.8 | 168.8 | 169.0 | 214.4 | 214.4 |  |
| NOR2xp33_ASAP7_75t_R | B | Y | !A | 1 | negative_unate | 400.0 | 0.0 | 222.1 | 196.7 | 233.6 | 36.8 | 196.7 | 166.4 | 167.3 | 214.5 | 214.5 |  |
| INVx1_ASAP7_75t_R | A | Y | 1 | 1 | negative_unate | 400.0 | 0.0 | 212.9 | 187.5 | 224.5 | 36.8 | 187.5 | 175.5 | 169.9 | 205.3 | 205.3 |  |
| BUFx2_ASAP7_75t_R | A | Y | 1 | 1 | positive_unate | 400.0 | 0.0 | 205.5 | 203.6 | 207.0 | 1180 | 203.6 | 193.0 | 192.5 |  |  | chain limit refused: the low_to_high limit of 4 stages is 0.205304 V from the curves but 0.20418 V on the swept chain, 1.124 mV apart, more than 2 sweep steps (0.4 mV) |

Run: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v50 (VDD 0.50 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| NAND2xp33_ASAP7_75t_R | A | Y | B | 1 | negative_unate | 500.0 | 0.0 | 252.3 | 226.7 | 265.5 | 61.1 | 226.7 | 234.5 | 217.7 | 244.8 | 244.8 |  |
| NAND2xp33_ASAP7_75t_R | B | Y | A | 1 | negative_unate | 500.0 | 0.0 | 252.6 | 224.9 | 265.7 | 40.7 | 224.9 | 234.3 | 216.5 | 245.0 | 245.0 |  |
| NOR2xp33_ASAP7_75t_R | A | Y | !B | 1 | negative_unate | 500.0 | 0.0 | 269.6 | 244.9 | 282.4 | 73.1 | 244.9 | 217.6 | 216.3 | 264.4 | 264.4 |  |
| NOR2xp33_ASAP7_75t_R | B | Y | !A | 1 | negative_unate | 500.0 | 0.0 | 271.9 | 244.6 | 285.2 | 40.4 | 244.6 | 214.8 | 214.3 | 264.1 | 264.1 |  |
| INVx1_ASAP7_75t_R | A | Y | 1 | 1 | negative_unate | 500.0 | 0.0 | 262.3 | 234.9 | 275.5 | 40.6 | 234.9 | 224.5 | 216.8 | 254.6 | 254.6 |  |
| BUFx2_ASAP7_75t_R | A | Y | 1 | 1 | positive_unate | 500.0 | 0.0 | 254.9 | 252.9 | 256.5 | 1350 | 252.9 | 243.5 | 243.0 | 254.6 | 254.6 |  |

Run: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Transfer curves at tt_025C_0v70 (VDD 0.70 V)

| cell | pin | output | worst when | states | sense | VOH (mV) | VOL (mV) | VX (mV) | VIL (mV) | VIH (mV) | AV | NML (mV) | NMH (mV) | NM (mV) | chain low to high (mV) | chain high to low (mV) | note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| NAND2xp33_ASAP7_75t_R | A | Y | B | 1 | negative_unate | 700.0 | 0.0 | 342.3 | 296.7 | 361.4 | 52.8 | 296.7 | 338.6 | 289.2 | 330.8 | 330.8 |  |
| NAND2xp33_ASAP7_75t_R | B | Y | A | 1 | negative_unate | 700.0 | 0.0 | 345.7 | 297.0 | 364.3 | 38.9 | 297.0 | 335.7 | 288.5 | 334.4 | 334.4 |  |
| NOR2xp33_ASAP7_75t_R | A | Y | !B | 1 | negative_unate | 700.0 | 0.0 | 373.9 | 328.6 | 394.1 | 62.4 | 328.6 | 305.9 | 290.4 | 364.3 | 364.3 |  |
| NOR2xp33_ASAP7_75t_R | B | Y | !A | 1 | negative_unate | 700.0 | 0.0 | 373.3 | 326.4 | 393.7 | 39.1 | 326.4 | 306.3 | 289.4 | 360.1 | 360.1 |  |
| INVx1_ASAP7_75t_R | A | Y | 1 | 1 | negative_unate | 700.0 | 0.0 | 359.5 | 312.2 | 379.1 | 38.7 | 312.2 | 320.9 | 291.7 | 347.5 | 347.5 |  |
| BUFx2_ASAP7_75t_R | A | Y | 1 | 1 | positive_unate | 700.0 | 0.0 | 347.9 | 344.0 | 350.8 | 944 | 344.0 | 349.2 | 343.3 | 347.5 | 347.5 |  |

Run: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v70 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### NAND2/NOR2 benchmark

The NAND2 is NAND2xp33_ASAP7_75t_R and the NOR2 is NOR2xp33_ASAP7_75t_R. The high lobe is the one where the NAND2 output is high, and each pairing column gives the smaller lobe of that pairing.

| corner | VDD (V) | margin (mV) | margin (% of VDD) | least pairing | lobe | NAND2 A with NOR2 A (mV) | NAND2 A with NOR2 B (mV) | NAND2 B with NOR2 A (mV) | NAND2 B with NOR2 B (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v30 | 0.30 | 112.5 | 37.5 | NAND2 B with NOR2 B | high | 114.1 | 113.1 | 113.5 | 112.5 |
| tt_025C_0v40 | 0.40 | 160.6 | 40.1 | NAND2 B with NOR2 B | high | 162.7 | 161.3 | 162.0 | 160.6 |
| tt_025C_0v50 | 0.50 | 206.5 | 41.3 | NAND2 B with NOR2 B | high | 209.1 | 207.4 | 208.2 | 206.5 |
| tt_025C_0v70 | 0.70 | 275.5 | 39.4 | NAND2 B with NOR2 B | high | 276.9 | 276.0 | 276.4 | 275.5 |

Runs:

- tt_025C_0v30: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v30 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v50: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v50 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report
- tt_025C_0v70: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v70 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Closed-loop check

Each loop closes two gates with a DC noise source in series with each input, and a bisection on the source finds where the loop loses its state. That figure is compared with the largest square of the same lobe.

| corner | loop | state | square (mV) | loop figure (mV) | difference (mV) | limit (mV) | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_0v40 | NAND2xp33_ASAP7_75t_R A when B | high | 171.069 | 171.076 | 0.006 | 2.000 | pass |
| tt_025C_0v40 | NAND2xp33_ASAP7_75t_R A when B | low | 171.069 | 171.076 | 0.006 | 2.000 | pass |
| tt_025C_0v40 | BUFx2_ASAP7_75t_R A when 1 | high | 192.518 | 192.670 | 0.152 | 2.000 | pass |
| tt_025C_0v40 | BUFx2_ASAP7_75t_R A when 1 | low | 203.193 | 203.339 | 0.146 | 2.000 | pass |
| tt_025C_0v40 | benchmark NAND2xp33_ASAP7_75t_R B with NOR2xp33_ASAP7_75t_R B | high | 160.588 | 160.589 | 0.002 | 2.000 | pass |
| tt_025C_0v40 | benchmark NAND2xp33_ASAP7_75t_R B with NOR2xp33_ASAP7_75t_R B | low | 179.118 | 179.120 | 0.002 | 2.000 | pass |

Runs:

- tt_025C_0v40: `make PYTHON=.venv/bin/python KIT=asap7 CORNER=tt_025C_0v40 noise-dc` on 2026-12-21 (ngspice 45), the working tree of the commit that adds this report

### Butterflies

![NAND2/NOR2 butterfly of asap7 tt_025C_0v30](figures/butterfly_asap7_tt_025C_0v30.png)

Butterfly of asap7 tt_025C_0v30, NAND2 B with NOR2 B, made by `ovmargin butterfly --build build/asap7/tt_025C_0v30 --out doc/figures/butterfly_asap7_tt_025C_0v30.png`.

![NAND2/NOR2 butterfly of asap7 tt_025C_0v40](figures/butterfly_asap7_tt_025C_0v40.png)

Butterfly of asap7 tt_025C_0v40, NAND2 B with NOR2 B, made by `ovmargin butterfly --build build/asap7/tt_025C_0v40 --out doc/figures/butterfly_asap7_tt_025C_0v40.png`.
