# gilt-ramp cells after extraction (ngspice vs Verilog)

Magic C extraction (coupling C, no R), extracted devices with pre_layout=0; phase ramp 1 ns, hold 0.5 ns; every input combination through SET and RESET; each output loaded by the inputs of a second extracted cell. Delay: phase 50 % to output 50 % (worst over vectors). Energy: from both phase rails and the DC supply over one whole SET/RESET cycle, averaged over the vectors. Idle excursion: how far an output idle through the whole cycle floats beyond its rest level (away from its gates' threshold) at the end of RESET.

| cell | corner | T C | result | delay ps | energy fJ/cycle | idle excursion mV |
|---|---|---|---|---|---|---|
| gr_crlbuf_p1 | ss | -40 | pass | 163 | 6.74 | 98 |
| gr_crlbuf_p1 | ss | 27 | pass | 139 | 4.71 | 98 |
| gr_crlbuf_p1 | ss | 125 | pass | 103 | 4.45 | 97 |
| gr_crlbuf_p1 | tt | -40 | pass | 110 | 4.51 | 90 |
| gr_crlbuf_p1 | tt | 27 | pass | 89 | 3.20 | 90 |
| gr_crlbuf_p1 | tt | 125 | pass | 66 | 3.03 | 86 |
| gr_crlbuf_p2 | ss | -40 | pass | 162 | 6.60 | 61 |
| gr_crlbuf_p2 | ss | 27 | pass | 138 | 4.49 | 61 |
| gr_crlbuf_p2 | ss | 125 | pass | 102 | 4.22 | 59 |
| gr_crlbuf_p2 | tt | -40 | pass | 109 | 4.34 | 56 |
| gr_crlbuf_p2 | tt | 27 | pass | 88 | 2.98 | 55 |
| gr_crlbuf_p2 | tt | 125 | pass | 65 | 2.83 | 53 |
| gr_crlbuf_p3 | ss | -40 | pass | 171 | 6.82 | 84 |
| gr_crlbuf_p3 | ss | 27 | pass | 147 | 4.73 | 84 |
| gr_crlbuf_p3 | ss | 125 | pass | 110 | 4.44 | 82 |
| gr_crlbuf_p3 | tt | -40 | pass | 116 | 4.51 | 78 |
| gr_crlbuf_p3 | tt | 27 | pass | 95 | 3.15 | 77 |
| gr_crlbuf_p3 | tt | 125 | pass | 71 | 2.98 | 73 |
| gr_crlbuf_p4 | ss | -40 | pass | 170 | 6.62 | 66 |
| gr_crlbuf_p4 | ss | 27 | pass | 146 | 4.56 | 66 |
| gr_crlbuf_p4 | ss | 125 | pass | 109 | 4.30 | 65 |
| gr_crlbuf_p4 | tt | -40 | pass | 115 | 4.39 | 61 |
| gr_crlbuf_p4 | tt | 27 | pass | 93 | 3.05 | 61 |
| gr_crlbuf_p4 | tt | 125 | pass | 69 | 2.91 | 57 |
| gr_crlinv_p1 | ss | -40 | pass | 164 | 6.74 | 105 |
| gr_crlinv_p1 | ss | 27 | pass | 140 | 4.71 | 105 |
| gr_crlinv_p1 | ss | 125 | pass | 105 | 4.45 | 104 |
| gr_crlinv_p1 | tt | -40 | pass | 111 | 4.51 | 96 |
| gr_crlinv_p1 | tt | 27 | pass | 90 | 3.19 | 96 |
| gr_crlinv_p1 | tt | 125 | pass | 67 | 3.03 | 92 |
| gr_crlinv_p2 | ss | -40 | pass | 163 | 6.58 | 49 |
| gr_crlinv_p2 | ss | 27 | pass | 139 | 4.47 | 48 |
| gr_crlinv_p2 | ss | 125 | pass | 104 | 4.21 | 47 |
| gr_crlinv_p2 | tt | -40 | pass | 110 | 4.32 | 44 |
| gr_crlinv_p2 | tt | 27 | pass | 89 | 2.96 | 44 |
| gr_crlinv_p2 | tt | 125 | pass | 66 | 2.81 | 42 |
| gr_crlinv_p3 | ss | -40 | pass | 172 | 6.81 | 75 |
| gr_crlinv_p3 | ss | 27 | pass | 148 | 4.73 | 74 |
| gr_crlinv_p3 | ss | 125 | pass | 112 | 4.43 | 73 |
| gr_crlinv_p3 | tt | -40 | pass | 117 | 4.50 | 68 |
| gr_crlinv_p3 | tt | 27 | pass | 96 | 3.14 | 68 |
| gr_crlinv_p3 | tt | 125 | pass | 72 | 2.97 | 64 |
| gr_crlinv_p4 | ss | -40 | pass | 171 | 6.60 | 61 |
| gr_crlinv_p4 | ss | 27 | pass | 147 | 4.54 | 62 |
| gr_crlinv_p4 | ss | 125 | pass | 110 | 4.28 | 61 |
| gr_crlinv_p4 | tt | -40 | pass | 116 | 4.37 | 56 |
| gr_crlinv_p4 | tt | 27 | pass | 94 | 3.03 | 57 |
| gr_crlinv_p4 | tt | 125 | pass | 71 | 2.89 | 55 |
| gr_crlnand2_p1 | ss | -40 | pass | 273 | 19.37 | 140 |
| gr_crlnand2_p1 | ss | 27 | pass | 251 | 15.52 | 137 |
| gr_crlnand2_p1 | ss | 125 | pass | 210 | 15.18 | 137 |
| gr_crlnand2_p1 | tt | -40 | pass | 207 | 13.44 | 129 |
| gr_crlnand2_p1 | tt | 27 | pass | 182 | 11.12 | 126 |
| gr_crlnand2_p1 | tt | 125 | pass | 149 | 12.38 | 124 |
| gr_crlnand2_p2 | ss | -40 | pass | 296 | 24.08 | 72 |
| gr_crlnand2_p2 | ss | 27 | pass | 274 | 17.34 | 72 |
| gr_crlnand2_p2 | ss | 125 | pass | 231 | 17.08 | 71 |
| gr_crlnand2_p2 | tt | -40 | pass | 226 | 15.13 | 66 |
| gr_crlnand2_p2 | tt | 27 | pass | 201 | 12.38 | 66 |
| gr_crlnand2_p2 | tt | 125 | pass | 165 | 13.54 | 65 |
| gr_crlnand2_p3 | ss | -40 | pass | 278 | 20.63 | 145 |
| gr_crlnand2_p3 | ss | 27 | pass | 257 | 16.61 | 142 |
| gr_crlnand2_p3 | ss | 125 | pass | 216 | 16.24 | 137 |
| gr_crlnand2_p3 | tt | -40 | pass | 212 | 14.33 | 134 |
| gr_crlnand2_p3 | tt | 27 | pass | 188 | 11.83 | 131 |
| gr_crlnand2_p3 | tt | 125 | pass | 154 | 12.98 | 126 |
| gr_crlnand2_p4 | ss | -40 | pass | 294 | 24.15 | 122 |
| gr_crlnand2_p4 | ss | 27 | pass | 273 | 17.31 | 124 |
| gr_crlnand2_p4 | ss | 125 | pass | 229 | 17.12 | 124 |
| gr_crlnand2_p4 | tt | -40 | pass | 224 | 15.13 | 112 |
| gr_crlnand2_p4 | tt | 27 | pass | 199 | 12.32 | 115 |
| gr_crlnand2_p4 | tt | 125 | pass | 163 | 13.54 | 113 |
| gr_fill1 | ss | -40 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill1 | ss | 27 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill1 | ss | 125 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill1 | tt | -40 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill1 | tt | 27 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill1 | tt | 125 | pass | DC test: 0 devices, largest pin current 2.49e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | ss | -40 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | ss | 27 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | ss | 125 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | tt | -40 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | tt | 27 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_fill2 | tt | 125 | pass | DC test: 0 devices, largest pin current 2.68e-13 A with pins at 0..1.0 V | | |
| gr_tap | ss | -40 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
| gr_tap | ss | 27 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
| gr_tap | ss | 125 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
| gr_tap | tt | -40 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
| gr_tap | tt | 27 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
| gr_tap | tt | 125 | pass | DC test: 0 devices, largest pin current 0.00e+00 A with pins at 0..1.0 V | | |
