"""Switch hold step bench"""

from gazlet import benches, grid

# Input level, which the hold capacitor must keep, in volts
INPUT = 0.9

# Bench hold capacitor
HOLD = "1p"

# Clock closed from 100 ns for 1 us, with 200 ps edges
CLOSE = "100n"
EDGE = "200p"
WIDTH = "1u"
PERIOD = "10u"

# Read the held voltage 400 ns after the switch opens, and stop soon after
READ = "1.5u"
STOP = "1.6u"

# Keep the time step at a tenth of an edge
MAX_STEP = "20p"


def stimulus():
    """Return the supply, the input and the two clock phases."""
    return ["Vdd vdd 0 {vdd}",
            f"Vin in 0 {INPUT}",
            f"Vclk clk 0 PULSE(0 {{vdd}} {CLOSE} {EDGE} {EDGE} {WIDTH} {PERIOD})",
            "* CLKB is the exact complement of CLK",
            "Eclkb clkb 0 vdd clk 1"]


def instance(label, subcircuit):
    """Return the lines of one switch copy on its own hold capacitor, which starts at 0 V.

    The .ic sits on the bench net of the capacitor, because the pieces of an extracted OUT inside
    the subcircuit are renamed. Without uic, the operating point takes them to 0 V too.
    """
    hold, step = f"{label}_hold", f"{label}_step"
    return [f"X{label} in {hold} clk clkb 0 vdd {subcircuit}",
            f"C{hold} {hold} 0 {HOLD}",
            f".ic v({hold})=0",
            "* Take the step on a net of its own, because meas keeps only seven digits of 0.9 V",
            f"E{step} {step} 0 {hold} in 1"]


def measure(label, figure):
    """Return the control lines that print one copy's held voltage less the input, in mV."""
    return [f"meas tran {label}_step find v({label}_step) at={READ}",
            f"let {figure} = 1000 * {label}_step",
            f"print {figure}"]


def transient():
    return f"tran {EDGE} {STOP} 0 {MAX_STEP}"


def control(measures):
    """Return the control block: one thread, the transient, then the measures."""
    return [".control",
            "set num_threads=1",
            transient(),
            *measures,
            ".endc"]


def deck(cells=None):
    """Write the bench deck for a list of switch cells, by default every one of the grid."""
    cells = grid.SWITCHES if cells is None else cells

    # Name each copy by its role and index
    def copy(prefix, index, cell, subcircuit):
        return instance(f"{prefix}{index}", subcircuit)

    # Judge the extracted cells, and print the schematic's step under a name of its own
    def figures(index, cell):
        return [*measure(f"reference{index}", "reference_step_mv"), *measure(f"cell{index}", "hold_error_mv")]

    return benches.deck("switch bench: held voltage of each extracted switch on 1 pF after it closes on 0.9 V for 1 us",
                        "gazlet.benches.switch", cells, grid.schematic, copy, figures,
                        analysis=transient(), sources=stimulus())
