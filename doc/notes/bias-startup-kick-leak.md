# Bias: start-up kick leaked into the settled mirror at ff

The start-up pull-up was two pmos_rvt devices in series with their gates on vss. At ff (-40 °C, 0.735 V) it sourced 11 µA, Nsuo could not hold su low, and the kick device Nsuk leaked 0.27 µA into the mirror gate pg. That is 15% of Iu, and it cut the core loop gain to 7 dB, so Iu followed VDD by 0.14%/% (AC supply transfer and an operating point at ff, schematic).

The pull-up is now four pmos_rvt devices in series, Nsuo has 8 fins and Nsuk is a 40 nm rvt device. Nsuk leaks 0.2 pA at ff and 0.2 nA at ss with su under 25 mV at every corner.
