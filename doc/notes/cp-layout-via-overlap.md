# pump layout: metal1 short of the via1 edges

The first drawn pump gave 3424 Magic errors 'Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)', one or more at every track crossing, while the KLayout deck passed them. The stubs were metal1 0.23 um wide and the via1 squares 0.26 um, so the stub covered neither pair of the via's edges by the 0.03 um that Magic asks for in one direction.

Every via1 now sits on its own metal1 pad, 0.26 um wide and 0.32 um tall, so the metal1 passes the via by 0.03 um above and below. `signoff run CONFIG --only drc` (the configuration in doc/notes/cp-layout.md) then reports no violation in either deck.
