.. written by doc/current_density.py from the GDS of make layout

======================================  =====  =====  ============  =======  =====================  =======  ============
Path                                    Net    Layer  Current (mA)  Drawn    Carries at 125 C (mA)  Use (%)  IR drop (mV)
======================================  =====  =====  ============  =======  =====================  =======  ============
tail strip to its track at y = -114.2   tail   met1   0.140         0.25 um  0.210                  67
tail strip vias at y = -114.2           tail   via    0.140         3 cuts   0.261                  54
vdd strip to its track at y = -189.4    vdd    met1   0.140         0.25 um  0.210                  67
vdd strip vias at y = -189.4            vdd    via    0.140         3 cuts   0.261                  54
vdd strip to its track at y = -194.8    vdd    met1   0.100         0.23 um  0.193                  52
vdd strip vias at y = -194.8            vdd    via    0.100         2 cuts   0.174                  57
srcp strip to its track at y = -197.4   srcp   met1   0.100         0.23 um  0.193                  52
srcp strip vias at y = -197.4           srcp   via    0.100         2 cuts   0.174                  57
srcn strip to its track at y = -196.4   srcn   met1   0.100         0.23 um  0.193                  52
srcn strip vias at y = -196.4           srcn   via    0.100         2 cuts   0.174                  57
vdd strip to its track at y = -296.5    vdd    met1   0.100         0.23 um  0.193                  52
vdd strip vias at y = -296.5            vdd    via    0.100         2 cuts   0.174                  57
srcn strip to its track at y = -299.0   srcn   met1   0.100         0.23 um  0.193                  52
srcn strip vias at y = -299.0           srcn   via    0.100         2 cuts   0.174                  57
srcp strip to its track at y = -298.0   srcp   met1   0.100         0.23 um  0.193                  52
srcp strip vias at y = -298.0           srcp   via    0.100         2 cuts   0.174                  57
outp strip to its track at y = -506.7   outp   met1   0.100         0.23 um  0.193                  52
outp strip vias at y = -506.7           outp   via    0.100         2 cuts   0.174                  57
outn strip to its track at y = -505.8   outn   met1   0.100         0.23 um  0.193                  52
outn strip vias at y = -505.8           outn   via    0.100         2 cuts   0.174                  57
outn strip to its track at y = -607.9   outn   met1   0.100         0.23 um  0.193                  52
outn strip vias at y = -607.9           outn   via    0.100         2 cuts   0.174                  57
outp strip to its track at y = -606.9   outp   met1   0.100         0.23 um  0.193                  52
outp strip vias at y = -606.9           outp   via    0.100         2 cuts   0.174                  57
foldp strip to its track at y = -767.9  foldp  met1   0.120         0.23 um  0.193                  62
foldp strip vias at y = -767.9          foldp  via    0.120         3 cuts   0.261                  46
foldn strip to its track at y = -766.6  foldn  met1   0.120         0.23 um  0.193                  62
foldn strip vias at y = -766.6          foldn  via    0.120         3 cuts   0.261                  46
foldn strip to its track at y = -862.1  foldn  met1   0.120         0.23 um  0.193                  62
foldn strip vias at y = -862.1          foldn  via    0.120         3 cuts   0.261                  46
foldp strip to its track at y = -860.8  foldp  met1   0.120         0.23 um  0.193                  62
foldp strip vias at y = -860.8          foldp  via    0.120         3 cuts   0.261                  46
tail track to spine at y = -2.0         tail   via2   0.280         3 cuts   0.432                  65
tail track at y = -2.0                  tail   met2   0.280         0.50 um  0.420                  67
tail track to spine at y = -58.1        tail   via2   0.280         3 cuts   0.432                  65
tail track at y = -58.1                 tail   met2   0.280         0.50 um  0.420                  67
tail track to spine at y = -114.2       tail   via2   0.560         6 cuts   0.864                  65
tail track at y = -114.2                tail   met2   0.560         1.00 um  0.840                  67
vdd track to spine at y = -189.4        vdd    via2   0.640         8 cuts   1.152                  56
vdd track at y = -189.4                 vdd    met2   0.640         1.15 um  0.966                  66
vdd track to spine at y = -194.8        vdd    via2   0.200         3 cuts   0.432                  46
vdd track at y = -194.8                 vdd    met2   0.200         0.64 um  0.538                  37
vdd track to spine at y = -296.5        vdd    via2   0.200         3 cuts   0.432                  46
vdd track at y = -296.5                 vdd    met2   0.200         0.64 um  0.538                  37
srcp track to spine at y = -429.0       srcp   via2   0.200         3 cuts   0.432                  46
srcp track at y = -429.0                srcp   met2   0.200         0.36 um  0.302                  66
srcn track to spine at y = -428.3       srcn   via2   0.200         3 cuts   0.432                  46
srcn track at y = -428.3                srcn   met2   0.200         0.36 um  0.302                  66
outp track to spine at y = -501.9       outp   via2   0.200         3 cuts   0.432                  46
outp track at y = -501.9                outp   met2   0.200         0.36 um  0.302                  66
outn track to spine at y = -502.6       outn   via2   0.200         3 cuts   0.432                  46
outn track at y = -502.6                outn   met2   0.200         0.36 um  0.302                  66
vss track to spine at y = -764.8        vss    via2   0.480         5 cuts   0.720                  67
vss track at y = -764.8                 vss    met2   0.480         0.86 um  0.722                  66
foldp track to spine at y = -767.9      foldp  via2   0.240         3 cuts   0.432                  56
foldp track at y = -767.9               foldp  met2   0.240         0.96 um  0.806                  30
foldn track to spine at y = -766.6      foldn  via2   0.240         3 cuts   0.432                  56
foldn track at y = -766.6               foldn  met2   0.240         0.96 um  0.806                  30
vss track to spine at y = -858.9        vss    via2   0.480         5 cuts   0.720                  67
vss track at y = -858.9                 vss    met2   0.480         0.86 um  0.722                  66
foldn track to spine at y = -862.0      foldn  via2   0.240         3 cuts   0.432                  56
foldn track at y = -862.0               foldn  met2   0.240         0.96 um  0.806                  30
foldp track to spine at y = -860.8      foldp  via2   0.240         3 cuts   0.432                  56
foldp track at y = -860.8               foldp  met2   0.240         0.96 um  0.806                  30
vdd spine                               vdd    met3   1.100         2.00 um  4.080                  27
vss spine                               vss    met3   1.100         2.00 um  4.080                  27
tail spine                              tail   met3   0.560         1.60 um  3.264                  17
foldp spine                             foldp  met3   0.480         1.40 um  2.856                  17
foldn spine                             foldn  met3   0.480         1.40 um  2.856                  17
vdd spine, port to the top sources      vdd    met3   0.460         2.00 um  4.080                  11       1.16
vss spine, port to the bottom sources   vss    met3   0.960         2.00 um  4.080                  24       4.31
vdd port to OTA1                        vdd    met3   1.100         2.00 um  4.080                  27       0.35
vss port to OTA1                        vss    met3   1.100         2.00 um  4.080                  27       0.46
======================================  =====  =====  ============  =======  =====================  =======  ============
