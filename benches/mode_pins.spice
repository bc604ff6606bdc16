* eurus bench mode pins
* mode pins held low through 50 Ohm
vpd PDSRC 0 0
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50
