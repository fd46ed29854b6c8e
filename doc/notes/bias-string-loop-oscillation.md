# Bias: string loop oscillated with a second gain stage

A second gain stage was added between the pair of the string loop and Nbot to cut the offset that Nbot's swing leaves at the pair when VDD moves. The loop then had three high-impedance nodes. Start-up runs with gear integration settled, but a trap run at tt showed a 30 ns limit cycle of the whole string (vsw swinging from 0.13 to 0.20 V below VDD). Gear had damped it numerically.

The second stage was removed. The pair now drives Nbot directly, Nbot is slvt so that the pair keeps its VSD, and the DC offset is held down instead by a diode reference (Nspd) that both pair devices compare against at equal VSD. The dominant capacitor sits on the pair output. Loop gain is 47 dB at tt, 37 dB at ss and 52 dB at ff, with 83° to 86° of phase margin (AC loop gain broken at the gate of Nbot, schematic). We use trap for every bias transient from now on.
