* eurus bench enables
* enable high and mode line low through 50 Ohm, as the sequencer holds them while running
ven ENSRC 0 {vdd}
ren ENSRC EN 50
vmode MODESRC 0 0
rmode MODESRC MODE 50
