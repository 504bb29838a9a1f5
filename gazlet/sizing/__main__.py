"""Sizing tables on the command line"""

import argparse
import sys
import time

from gazlet.sizing import chain, device, tables

# Detector capacitances of the table, in pF
DETECTORS = (0.0, 5.0, 10.0)

# Corner that sizes the device, then the corners that only evaluate it
SIZING_CORNER = "ss_hot"
OTHER_CORNERS = ("tt",)

# ENC terms in the table, with their headings
COLUMNS = (("device_white", "white"), ("device_flicker", "1/f"), ("rf", "Rf"), ("rpz", "Rpz"),
           ("rc", "Rc"), ("rs", "Rs"), ("rb", "Rb"))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gazlet.sizing",
                                     description="Build the gm/ID tables or print the input-device sizing table.")
    parser.add_argument("--build", action="store_true", help="rebuild every table under build/sizing")
    parser.add_argument("--table", action="store_true", help="print the sizing table as an RST list-table")
    parser.add_argument("--current", type=float, default=110.0, help="input branch current in uA (110)")
    parser.add_argument("--tau", type=float, default=30.0, help="shaping time Rc*Cc = Rs*Cs in ns (30)")
    parser.add_argument("--cf", type=float, default=0.2, help="feedback capacitance in pF (0.2)")
    parser.add_argument("--decay", type=float, default=2.0, help="Rf*Cf = Rpz*Cc in us (2)")
    parser.add_argument("--cc", type=float, default=0.6, help="pole-zero capacitance Cc in pF (0.6)")
    parser.add_argument("--rs-rc", type=float, default=3.2, help="Rs/Rc (3.2)")
    parser.add_argument("--rs-rb", type=float, default=0.3, help="Rs/Rb (0.3)")
    parser.add_argument("--single-stage", action="store_true",
                        help="model the preamplifier as the input device's gm driving pre, not as an ideal amplifier")
    return parser.parse_args(argv)


def rows(options):
    """Return the sizing at the sizing corner and its evaluation at the other corners, per detector."""
    tau, cf, current = options.tau * 1e-9, options.cf * 1e-12, options.current * 1e-6
    resistors = chain.Resistors.from_ratios(cf, options.decay * 1e-6, options.cc * 1e-12, tau, options.rs_rc, options.rs_rb)
    extra = {"single_stage": options.single_stage}
    found = []
    for detector in DETECTORS:
        cdet = detector * 1e-12
        sized = device.size(cdet, tau, current, cf, resistors, SIZING_CORNER, **extra)
        found.append((detector, sized))
        for corner in OTHER_CORNERS:
            evaluated = device.evaluate(sized.width, sized.length, current, cdet, tau, cf, resistors, corner, **extra)
            evaluated.limited = sized.limited
            found.append((detector, evaluated))
    return found


def list_table(options, found):
    """Return the RST list-table of the sizing."""
    gain = "the input device's gm driving pre" if options.single_stage else "ideal amplifiers"
    title = (f"Input nfet for {options.current:g} uA and tau = {options.tau:g} ns, sized at {SIZING_CORNER}; "
             f"ENC terms in e- rms with {gain}")
    lines = [f".. list-table:: {title}",
             "   :header-rows: 1",
             "",
             "   * - corner",
             "     - Cdet (pF)",
             "     - W (um)",
             "     - L (um)",
             "     - gm (mS)",
             "     - Cgg (fF)",
             "     - gm/ID (1/V)",
             "     - ENC (e-)"]
    lines += [f"     - {heading}" for _, heading in COLUMNS]
    for detector, sized in found:
        width = f"{sized.width:.0f} (limit)" if sized.limited else f"{sized.width:.0f}"
        cells = [sized.corner, f"{detector:g}", width, f"{sized.length:g}", f"{sized.gm * 1e3:.2f}",
                 f"{sized.cgg * 1e15:.0f}", f"{sized.gm_id:.1f}", f"{sized.enc:.0f}"]
        cells += [f"{sized.terms[term]:.0f}" for term, _ in COLUMNS]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    if not (options.build or options.table):
        print("give --build, --table or both", file=sys.stderr)
        return 2

    # Rebuild the tables
    if options.build:
        start = time.monotonic()
        written = tables.build()
        print(f"built {len(written)} tables in {time.monotonic() - start:.1f} s under {tables.FOLDER}", file=sys.stderr)

    # Print the sizing table
    if options.table:
        print(list_table(options, rows(options)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
