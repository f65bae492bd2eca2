*-------------------------------------------------------------------------------
* static_pins.spice  Trim code 16 and an idle test pulse
*-------------------------------------------------------------------------------
* Levels through 1 kohm, as a kit buffer would drive them.

Rtrim4   VDD      TRIM4    1k
Rtrim3   TRIM3    0        1k
Rtrim2   TRIM2    0        1k
Rtrim1   TRIM1    0        1k
Rtrim0   TRIM0    0        1k
Rtp      TP       0        1k
