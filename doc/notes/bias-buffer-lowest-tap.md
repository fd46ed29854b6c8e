# Bias: precharge buffer could not reach the lowest tap at ss

The first precharge buffer was a five-transistor OTA in unity gain. Its output is the drain of the NMOS mirror, which leaves saturation below about 0.14 V at 125 °C, and the PMOS pair lost its VSD when the input fell to 0.12 V. At ss the output sat 46 to 86 mV above tap 0, and at tt the gain was only about 5 (operating points of the buffer alone, schematic).

The buffer is now two stages with Miller compensation. The pair is pmos_lvt deep in weak inversion and the mirror is nmos_slvt, so the pair keeps its VSD at 0.12 V and the tail keeps its VSD at the top tap. The output NMOS is driven by the first stage and may enter triode at the lowest tap without losing the loop. The worst tap error is now 0.06 mV at tt and 2.3 mV at ss.
