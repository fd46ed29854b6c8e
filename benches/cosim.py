import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import spice

WRAPPER = Path(__file__).resolve().with_name("saiga_cosim.v")
CONTROLLER = spice.ROOT / "rtl" / "saiga_ctl.sv"
LIBRARY = "saiga_cosim.so"

# PORTS
# Both vectors list their bits most significant first, which is the order in
# which d_cosim hands them to the wrapper.
INPUTS = (("ref_clk", 1), ("rst_n", 1), ("div_clk", 1), ("lead", 1), ("lag", 1), ("reg_addr", 4),
          ("reg_wdata", 8), ("reg_we", 1))
OUTPUTS = (("band", 4), ("icode", 5), ("irange", 1), ("ndiv", 6), ("div_rst", 1), ("psel", 3), ("pre_vc", 1),
           ("pre_fil", 1), ("loop_en", 1), ("bias_byp", 1), ("lock", 1), ("reg_rdata", 8))
RESET_DIV_RST = 1
# ratios of each mode, bit 0 of the mode register selecting the 100 MHz reference
RATIOS = {0: range(14, 19), 1: range(35, 46)}
DEFAULT_RATIO = {0: 16, 1: 40}

# BRIDGES
INPUT_DELAY = 1e-12
OUTPUT_DELAY = 10e-12  # d_cosim, from an input event to an output event
OUTPUT_EDGE = 20e-12
SOURCE_OHMS = 1e3
# ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE device, which
# doubled the settling run's time a cycle. The bench's own step control sets
# the step at the PFD's edges, and every bridge event is a breakpoint anyway.
SETUP = "set xtrtol=7\n"
# lock stays digital. A dac_bridge edge stopped a smoke deck with "timestep too
# small", since the step passed the breakpoint at the end of its ramp.
LOCK_NODE = "d_lock"
REPORT = f"eprint {LOCK_NODE}\n"
EVENT = re.compile(r"^[01UX][srzu]$")


class BuildError(RuntimeError):
    pass


def bits(name, width):
    """Bit names, most significant first: icode4 ... icode0, or the name alone for one bit."""
    return [name] if width == 1 else [f"{name}{k}" for k in reversed(range(width))]


def output_bits():
    return [bit for name, width in OUTPUTS for bit in bits(name, width)]


def reset_word(band, icode, psel, mode=0, ndiv=None):
    """The output vector as the controller leaves reset with the loop closed on these codes.

    mode is the mode register's bit 0 (1 for the 100 MHz reference) and ndiv
    the ratio, by default the mode's own. The loop runs at that ratio from
    reset, and irange follows the mode. The register bus idles at address 0,
    which reads zero after reset. The bias bypass stays open, since the loop
    starts in acquire.
    """
    if mode not in RATIOS or isinstance(mode, bool):
        raise BuildError(f"mode {mode!r} is neither 0 (integer) nor 1 (100 MHz reference)")
    ndiv = DEFAULT_RATIO[mode] if ndiv is None else ndiv
    if not isinstance(ndiv, (int, np.integer)) or isinstance(ndiv, bool) or ndiv not in RATIOS[mode]:
        raise BuildError(f"ndiv = {ndiv!r} is not a ratio of mode {mode} ({RATIOS[mode][0]} to {RATIOS[mode][-1]})")
    values = {"band": band, "icode": icode, "irange": mode, "ndiv": ndiv, "div_rst": RESET_DIV_RST, "psel": psel,
              "pre_vc": 0, "pre_fil": 0, "loop_en": 1, "bias_byp": 0, "lock": 0, "reg_rdata": 0}
    word = 0
    for name, width in OUTPUTS:
        value = values[name]
        if not (isinstance(value, (int, np.integer)) and 0 <= value < 2 ** width):
            raise BuildError(f"{name} = {value!r} does not fit {width} bits")
        word = (word << width) | int(value)
    return word


# BUILD

def vlnggen():
    """ngspice's Verilator script, from the share folder beside the ngspice on PATH."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise BuildError("ngspice is not on PATH")
    script = Path(binary).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.is_file():
        raise BuildError(f"vlnggen is missing: no {script}")
    return script


def build(folder, band, icode, psel, mode=0, ndiv=None):
    """Verilates the wrapper and the controller into the shared library that d_cosim loads.

    The parameters start the controller in acquire on these codes, in mode
    (PRESET_MODE) at ndiv (PRESET_NDIV, by default the mode's own ratio).
    vlnggen exits 0 whatever Verilator does, so the library's absence is the
    failure.
    """
    if shutil.which("verilator") is None:
        raise BuildError("verilator is not on PATH")
    script = vlnggen()
    for source in (WRAPPER, CONTROLLER):
        if not source.is_file():
            raise BuildError(f"{source} is missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    word = reset_word(band, icode, psel, mode, ndiv)
    ndiv = DEFAULT_RATIO[mode] if ndiv is None else ndiv
    # --x-initial-edge gives the asynchronous reset an edge at the first
    # evaluation, where rst_n is already low. Without it Verilator leaves the
    # flops at zero until the first ref_clk edge.
    arguments = ["--x-initial-edge", "--top-module", "saiga_cosim", "-GPRESET_CLOSED=1", f"-GPRESET_BAND={band}",
                 f"-GPRESET_ICODE={icode}", f"-GPRESET_PSEL={psel}", f"-GPRESET_MODE={mode}",
                 f"-GPRESET_NDIV={ndiv}", f"-GIDLE_UPPER={word >> 16}", f"-GIDLE_LOWER={word & 0xffff}",
                 str(WRAPPER), str(CONTROLLER)]
    start = time.time()
    # vlnggen takes the library's name from the first .v file, so it runs in the
    # build folder and writes saiga_cosim.so there
    result = subprocess.run(["ngspice", str(script), "--", *arguments], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "build.log"
    log.write_text(result.stdout)
    library = folder / LIBRARY
    if result.returncode != 0 or not library.is_file() or "%Error" in result.stdout:
        raise BuildError(f"the controller did not build into {library} (see {log})")
    print(f"# controller build: {time.time() - start:.1f} s", file=sys.stderr)
    return library, word


# NETLIST

def netlist(library, word, vdd, release, inputs, driven):
    """d_cosim with its bridges: ref_clk, div_clk, lead and lag from the nodes in inputs.

    driven lists the outputs that reach analog nodes, each through a bridge,
    1 kOhm and a ctl_buf on the logic supply. The rest stay digital nodes.
    rst_n rises at release. The register bus idles at zero.
    """
    missing = {"ref_clk", "div_clk", "lead", "lag"} ^ set(inputs)
    if missing:
        raise BuildError(f"inputs must name exactly ref_clk, div_clk, lead and lag, not {', '.join(sorted(missing))}")
    names = output_bits()
    unknown = set(driven) - set(names)
    if unknown:
        raise BuildError(f"the controller has no output {', '.join(sorted(unknown))}")
    half = vdd / 2
    lines = ["* CONTROLLER",
             f'.model saiga_rtl d_cosim simulation="{library}" delay={OUTPUT_DELAY:.3e}',
             f".model logic_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay={INPUT_DELAY:.3e} "
             f"fall_delay={INPUT_DELAY:.3e}",
             f".model logic_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} "
             f"t_rise={OUTPUT_EDGE:.3e} t_fall={OUTPUT_EDGE:.3e}",
             ".model bus_idle d_pulldown",
             f"Vrst rst 0 PWL(0 0 {release:.4e} 0 {release + OUTPUT_EDGE:.4e} {vdd:.4f})"]
    sensed = {**inputs, "rst_n": "rst"}
    lines.append(f"Asense [{' '.join(sensed.values())}] [{' '.join('d_' + name for name in sensed)}] logic_in")
    lines.append("Aidle d_idle bus_idle")
    port_in = [f"d_{name}" if name in sensed else "d_idle" for name, width in INPUTS for _ in range(width)]
    # A bit that resets high is inverted here, since the wrapper sends it inverted
    port_out = [("~" if (word >> (len(names) - 1 - k)) & 1 else "") + "d_" + name for k, name in enumerate(names)]
    lines.append(f"Actl [{' '.join(port_in)}]\n+ [{' '.join(port_out)}] saiga_rtl")
    if driven:
        lines.append(f"Adrive [{' '.join('d_' + name for name in driven)}] "
                     f"[{' '.join(name + '_drv' for name in driven)}] logic_out")
    for name in driven:
        lines.append(f"R{name} {name}_drv {name}_in {SOURCE_OHMS:g}\n"
                     f"X{name} {name}_in {name} vddl 0 ctl_buf")
    return "\n".join(lines) + "\n"


# LOCK OUTPUT

def lock_events(log):
    """The lock output's level at the end of the run and the times at which it rose, from eprint in the log.

    Any state other than 0 or 1 is an error, and so is a log without the
    table, since the run then did not finish.
    """
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == LOCK_NODE)
    except StopIteration:
        raise spice.SimError(f"the log holds no eprint table of {LOCK_NODE}") from None
    events = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            if events:
                break
            continue
        if len(words) != 2 or not EVENT.match(words[1]):
            raise spice.SimError(f"{LOCK_NODE}: garbled event line {line.strip()!r}")
        try:
            when = float(words[0])
        except ValueError:
            raise spice.SimError(f"{LOCK_NODE}: garbled event line {line.strip()!r}") from None
        if events and not when >= events[-1][0]:
            raise spice.SimError(f"{LOCK_NODE}: event times do not rise at {when:g} s")
        events.append((when, words[1][0]))
    if not events:
        raise spice.SimError(f"{LOCK_NODE}: the eprint table is empty")
    if any(state not in "01" for _, state in events):
        raise spice.SimError(f"{LOCK_NODE} went unknown: {events}")
    rises = [when for (when, state), (_, before) in zip(events[1:], events) if state == "1" and before == "0"]
    return int(events[-1][1]), np.array(rises)
