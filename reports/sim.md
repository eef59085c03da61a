# gilt-ramp cells after extraction (ngspice vs Verilog)

Magic C extraction (coupling C, no R), extracted devices with pre_layout=0; phase ramp 1 ns, hold 0.5 ns; every input combination through SET and RESET; each output loaded by the inputs of a second extracted cell. Delay: phase 50 % to output 50 % (worst over vectors). Energy: from both phase rails and the DC supply over one whole SET/RESET cycle, averaged over the vectors. Idle excursion: how far an output idle through the whole cycle floats beyond its rest level (away from its gates' threshold) at the end of RESET.

| cell | corner | T C | result | delay ps | energy fJ/cycle | idle excursion mV |
|---|---|---|---|---|---|---|
| gr_crlbuf_p1 | ss | -40 | pass | 166 | 7.33 | 96 |
| gr_crlbuf_p1 | ss | 27 | pass | 142 | 5.18 | 97 |
| gr_crlbuf_p1 | ss | 125 | pass | 106 | 4.88 | 95 |
| gr_crlbuf_p1 | tt | -40 | pass | 112 | 4.94 | 88 |
| gr_crlbuf_p1 | tt | 27 | pass | 91 | 3.55 | 88 |
| gr_crlbuf_p1 | tt | 125 | pass | 69 | 3.36 | 85 |
| gr_crlbuf_p2 | ss | -40 | pass | 169 | 7.59 | 56 |
| gr_crlbuf_p2 | ss | 27 | pass | 145 | 5.31 | 56 |
| gr_crlbuf_p2 | ss | 125 | pass | 109 | 4.99 | 55 |
| gr_crlbuf_p2 | tt | -40 | pass | 115 | 5.08 | 51 |
| gr_crlbuf_p2 | tt | 27 | pass | 93 | 3.60 | 51 |
| gr_crlbuf_p2 | tt | 125 | pass | 70 | 3.42 | 49 |
| gr_crlbuf_p3 | ss | -40 | pass | 175 | 7.51 | 77 |
| gr_crlbuf_p3 | ss | 27 | pass | 152 | 5.27 | 77 |
| gr_crlbuf_p3 | ss | 125 | pass | 114 | 4.93 | 75 |
| gr_crlbuf_p3 | tt | -40 | pass | 120 | 5.00 | 71 |
| gr_crlbuf_p3 | tt | 27 | pass | 98 | 3.54 | 70 |
| gr_crlbuf_p3 | tt | 125 | pass | 74 | 3.34 | 67 |
| gr_crlbuf_p4 | ss | -40 | pass | 176 | 7.57 | 61 |
| gr_crlbuf_p4 | ss | 27 | pass | 152 | 5.31 | 61 |
| gr_crlbuf_p4 | ss | 125 | pass | 115 | 5.00 | 60 |
| gr_crlbuf_p4 | tt | -40 | pass | 120 | 5.07 | 56 |
| gr_crlbuf_p4 | tt | 27 | pass | 99 | 3.60 | 56 |
| gr_crlbuf_p4 | tt | 125 | pass | 74 | 3.42 | 53 |
| gr_crlinv_p1 | ss | -40 | pass | 168 | 7.45 | 104 |
| gr_crlinv_p1 | ss | 27 | pass | 144 | 5.30 | 105 |
| gr_crlinv_p1 | ss | 125 | pass | 109 | 5.00 | 104 |
| gr_crlinv_p1 | tt | -40 | pass | 114 | 5.05 | 96 |
| gr_crlinv_p1 | tt | 27 | pass | 94 | 3.66 | 96 |
| gr_crlinv_p1 | tt | 125 | pass | 71 | 3.47 | 92 |
| gr_crlinv_p2 | ss | -40 | pass | 171 | 7.57 | 45 |
| gr_crlinv_p2 | ss | 27 | pass | 147 | 5.29 | 44 |
| gr_crlinv_p2 | ss | 125 | pass | 112 | 4.97 | 43 |
| gr_crlinv_p2 | tt | -40 | pass | 117 | 5.06 | 41 |
| gr_crlinv_p2 | tt | 27 | pass | 96 | 3.58 | 40 |
| gr_crlinv_p2 | tt | 125 | pass | 72 | 3.40 | 39 |
| gr_crlinv_p3 | ss | -40 | pass | 178 | 7.61 | 68 |
| gr_crlinv_p3 | ss | 27 | pass | 154 | 5.37 | 68 |
| gr_crlinv_p3 | ss | 125 | pass | 117 | 5.03 | 66 |
| gr_crlinv_p3 | tt | -40 | pass | 122 | 5.08 | 62 |
| gr_crlinv_p3 | tt | 27 | pass | 101 | 3.62 | 62 |
| gr_crlinv_p3 | tt | 125 | pass | 76 | 3.42 | 59 |
| gr_crlinv_p4 | ss | -40 | pass | 178 | 7.64 | 55 |
| gr_crlinv_p4 | ss | 27 | pass | 155 | 5.39 | 55 |
| gr_crlinv_p4 | ss | 125 | pass | 118 | 5.07 | 55 |
| gr_crlinv_p4 | tt | -40 | pass | 123 | 5.14 | 51 |
| gr_crlinv_p4 | tt | 27 | pass | 101 | 3.67 | 51 |
| gr_crlinv_p4 | tt | 125 | pass | 77 | 3.49 | 49 |
| gr_crlnand2_p1 | ss | -40 | pass | 277 | 20.13 | 136 |
| gr_crlnand2_p1 | ss | 27 | pass | 255 | 16.21 | 135 |
| gr_crlnand2_p1 | ss | 125 | pass | 214 | 15.81 | 135 |
| gr_crlnand2_p1 | tt | -40 | pass | 211 | 14.00 | 125 |
| gr_crlnand2_p1 | tt | 27 | pass | 187 | 11.61 | 125 |
| gr_crlnand2_p1 | tt | 125 | pass | 153 | 12.86 | 123 |
| gr_crlnand2_p2 | ss | -40 | pass | 301 | 22.30 | 73 |
| gr_crlnand2_p2 | ss | 27 | pass | 280 | 18.24 | 74 |
| gr_crlnand2_p2 | ss | 125 | pass | 236 | 17.91 | 73 |
| gr_crlnand2_p2 | tt | -40 | pass | 231 | 15.88 | 67 |
| gr_crlnand2_p2 | tt | 27 | pass | 206 | 13.04 | 68 |
| gr_crlnand2_p2 | tt | 125 | pass | 170 | 14.20 | 67 |
| gr_crlnand2_p3 | ss | -40 | pass | 283 | 21.76 | 139 |
| gr_crlnand2_p3 | ss | 27 | pass | 262 | 17.61 | 135 |
| gr_crlnand2_p3 | ss | 125 | pass | 221 | 17.19 | 131 |
| gr_crlnand2_p3 | tt | -40 | pass | 217 | 15.16 | 128 |
| gr_crlnand2_p3 | tt | 27 | pass | 193 | 12.57 | 125 |
| gr_crlnand2_p3 | tt | 125 | pass | 158 | 13.70 | 121 |
| gr_crlnand2_p4 | ss | -40 | pass | 300 | 22.38 | 118 |
| gr_crlnand2_p4 | ss | 27 | pass | 278 | 18.23 | 120 |
| gr_crlnand2_p4 | ss | 125 | pass | 235 | 17.98 | 120 |
| gr_crlnand2_p4 | tt | -40 | pass | 230 | 15.90 | 108 |
| gr_crlnand2_p4 | tt | 27 | pass | 204 | 13.00 | 111 |
| gr_crlnand2_p4 | tt | 125 | pass | 168 | 14.21 | 109 |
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
