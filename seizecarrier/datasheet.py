"""The datasheet, written from the folder of a sign-off run and the model's and budget's figures."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from seizecarrier import budget, demod, detector, lock, plots, spice, sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = budget.CORNERS
LIMITS = ROOT / "signoff" / "seizecarrier.limits.toml"
CONFIG = ROOT / "signoff" / "seizecarrier.toml"


class DatasheetError(Exception):
    pass


DESCRIPTION = """\
seizecarrier is a hard-decision BPSK demodulator for a SKY130 home-network modem. It locks to a
1.4 GHz carrier on in-home coax and returns 622.2 Mb/s data from 20 to 800 mVpp differential. A
three-stage CML limiter squares the carrier, and a half-rate bang-bang phase detector samples it
at its zero crossings and at its peaks, where the sign of the sample is the data. Two
current-steering interpolators with 16 arctangent-weighted units per quadrant place the detector's
clocks in 64 steps of 5.625 degrees, the edge clock one quadrant ahead of the data clock, and
three-stage clock buffers swing the detector's latch clocks fully at every corner. A
controller clocked at 175 MHz steps the code by one on the majority of its last three early/late
samples. A replica-biased bias sets every CML swing, and CML-to-CMOS converters deliver the
half-rate data and early/late streams."""

DIAGRAM = """\
 rf_p/n --[limiter: 3 AC-coupled CML stages]--limited--+--> DETFF1 (edge clock) --SI---+
                                                       +--> DETFF2 (data clock) --SQ---+
                     SQ shifted clocks DETFF3, which samples SI --> late_full, rise_late
                     DETFF2's rising latch, retimed by a slave latch --> rise_data, demod
 clock_0/90/180/270 --[interpolator, edge]--> edge clock      (code - 16, one quadrant ahead)
                    --[interpolator, data]--> data clock      (code)
 rise_data --[cml_to_cmos]--> data            rise_late --[cml_to_cmos]--> late --> controller
 bias_current, swing_reference --[swing_bias: replica and servo]--> tail_bias, bias_n, bias_p"""

PORTS = [
    ("rf_p, rf_n", "in", "carrier with BPSK data, 20 to 800 mVpp differential, 100 ohm termination"),
    ("clock_0, clock_90, clock_180, clock_270", "in", "quadrature 1.4 GHz clocks, 300 mV swing, common mode VDD - 0.15 V"),
    ("bias_current", "in", "100 uA into the pin"),
    ("swing_reference", "in", "VDD - 300 mV, sets the low level of every CML stage"),
    ("data_sign_i, data_sign_q, data_unit_0 to data_unit_15", "in", "data interpolator controls, from the controller"),
    ("edge_sign_i, edge_sign_q, edge_unit_0 to edge_unit_15", "in", "edge interpolator controls, from the controller"),
    ("data", "out", "half-rate data stream, CMOS"),
    ("late", "out", "half-rate early/late stream, CMOS, 1 when the data clock is late"),
    ("demod_p, demod_n", "out", "full-rate demodulated CML output"),
    ("late_full_p, late_full_n", "out", "full-rate early/late CML output"),
    ("vdd, vss", "supply", "1.71 to 1.89 V"),
]

CONTROLLER_PORTS = [
    ("clock", "in", "175 MHz, phase-locked to the carrier's clocks"),
    ("reset_n", "in", "synchronous, active low, clears synchroniser and history and loads preset_code"),
    ("late", "in", "the demodulator's late output, asynchronous"),
    ("preset_load, preset_code[5:0]", "in", "holds the code at preset_code while high"),
    ("code[5:0]", "out", "data interpolator code"),
    ("data_sign_i, data_sign_q, data_unit[15:0]", "out", "data interpolator controls"),
    ("edge_sign_i, edge_sign_q, edge_unit[15:0]", "out", "edge interpolator controls, code minus 16"),
]

CONDITIONS = [
    ("supply", "1.71 to 1.89 V"),
    ("temperature", "-40 to 85 C"),
    ("carrier", "1.4 GHz, BPSK at 622.2 Mb/s (4/9 of the carrier)"),
    ("input", "20 to 800 mVpp differential from 2 x 50 ohm"),
    ("quadrature clocks", "300 mV trapezoids, 100 ps edges, from 200 ohm"),
    ("controller clock", "175 MHz (carrier / 8)"),
    ("corners", "tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), ff_cold (1.89 V, -40 C); "
                "resistors and capacitors high at ss, low at ff"),
]


def markdown_table(header, rows) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def rows() -> list[dict]:
    specs = []
    for path in (LIMITS, CONFIG):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


def netlist_of(spec: dict) -> str:
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model, from block runs on the extracted interpolator"
    if bench == "interpolator_sweep":
        return "extracted"
    if bench in ("demod", "acquire", "hold"):
        return "schematic, extracted interpolators"
    if bench in ("controller_bench", "controller_reset"):
        return "RTL in Icarus"
    if bench == "controller_flow":
        return "routed"
    return "schematic"


SLOW = "ss, 1.60 V, -40 C Liberty"
FAST = "ff, 1.95 V, -40 C Liberty"
WHERE = {
    "controller_bench": "logic, no corner",
    "controller_bench_checks": "logic, no corner",
    "controller_reset": "logic, no corner",
    "controller_setup_slow": SLOW,
    "controller_hold_slow": SLOW,
    "controller_setup_fast": FAST,
    "controller_hold_fast": FAST,
    "controller_routing": "routed controller",
}


# the condition under which a row's figure holds, where the row's limit does not give it
CONDITION = {
    "bias_startup": "at the end of a 10 us supply ramp (a faster ramp settles later)",
}


def pending_rows() -> set[str]:
    path = ROOT / "signoff" / "pending"
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2:
            names.add(key.rsplit(":", 1)[1])
    return names


def row_table(spec_folder: Path) -> str:
    table = spec_folder / "table.md"
    if not table.is_file():
        raise DatasheetError(f"{table}: no such file")
    by_about = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{table}: a row has {len(cells)} cells, not 8: {line!r}")
        by_about.setdefault(cells[0], []).append(cells)
    pending = pending_rows()
    lines = []
    for spec in rows():
        found = by_about.get(spec["about"])
        if not found:
            raise DatasheetError(f"{table}: no line for row {spec['name']}")
        cells = found.pop(0)
        _, limit, worst, unit, where, _, _, status = cells
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        # signoff says "on the schematic" while any block of a bench is schematic; the
        # figure's own source is the column before
        status = status.replace(" on the schematic", "")
        if spec["name"] in pending:
            status += ", pending"
        where = WHERE.get(spec["name"], where)
        figure = " ".join(part for part in (worst, unit, CONDITION.get(spec["name"], "")) if part)
        lines.append((name, limit, figure, where, netlist_of(spec), status))
    return markdown_table(("row", "limit", "worst", "where", "figure from", "status"), lines)


def model_section(spec_folder: Path) -> str:
    lines = []
    for corner in CORNERS:
        record = json.loads((spec_folder / "model" / corner / "model.json").read_text())
        lines.append((corner, f"{record['inl_agreement_deg']:.2f}", f"{record['inl_deg']:.2f}",
                      f"{record['sweep_inl_deg']:.2f}", f"{record['jitter_deg']:.2f}",
                      f"{record['duty_three_sigma_deg']:.2f}", f"{record['errors']} in {record['bits']}"))
    table = markdown_table(("corner", "INL agreement (deg)", "model INL (deg)", "extracted INL (deg)",
                            "jitter at 20 mVpp, rms (deg)", "duty-cycle error, 3 sigma (deg)",
                            "model errors at 20 mVpp"), lines)
    tt = json.loads((spec_folder / "model" / "tt" / "model.json").read_text())
    hold_log = spec_folder / "hold" / "tt_input_vpp_0.02" / "command.log"
    transistor = {name: spice.figure(hold_log, name) for name in ("limit_cycle_span_codes", "limit_cycle_period_ns")}
    cycle = markdown_table(("limit cycle at tt", "span (codes)", "period (ns)"), [
        ("model loop", f"{tt['limit_cycle_span_codes']:.0f}", f"{tt['limit_cycle_period_ns']:.1f}"),
        ("transistors, hold run at 20 mVpp", f"{transistor['limit_cycle_span_codes']:.0f}",
         f"{transistor['limit_cycle_period_ns']:.1f}"),
    ])
    return table + "\n\n" + cycle


def acquisition_section(spec_folder: Path) -> str:
    """Every demod run from reset: its carrier phase, lock time and sampling phase, and the worst
    lock time of each corner."""
    runs = sorted((spec_folder / "demod").glob("*/command.log"))
    if not runs:
        raise DatasheetError(f"{spec_folder / 'demod'}: no demod run")
    names = ("carrier_phase_deg", "lock_time_ns", "lock_code", "bits", "errors", "sampling_phase_deg",
             "sampling_phase_low_deg")
    lines, worst = [], {}
    for log in runs:
        figures = {name: spice.figure(log, name) for name in names}
        run = log.parent.name
        corner = run.split("_sample_")[0]
        if figures["lock_time_ns"] > worst.get(corner, (0.0, ""))[0]:
            worst[corner] = (figures["lock_time_ns"], run)
        lines.append((run.replace("_sample_", " sample "), f"{figures['carrier_phase_deg']:g}",
                      f"{figures['lock_time_ns']:.1f}", f"{figures['lock_code']:.2f}",
                      f"{figures['errors']:.0f} in {figures['bits']:.0f}",
                      f"{figures['sampling_phase_deg']:.1f} ({figures['sampling_phase_low_deg']:.1f})"))
    table = markdown_table(("run", "carrier phase (deg)", "lock after reset (ns)", "lock code",
                            "errors after lock", "sampling phase, median (10th percentile) (deg)"), lines)
    summary = markdown_table(("corner", "acquisition from reset, worst over carrier phase (ns)", "run"),
                             [(corner, f"{value:.1f}", f"demod/{run}") for corner, (value, run) in sorted(worst.items())])
    return table + "\n\n" + summary


def lock_plot(spec_folder: Path, output: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3))
    for vpp in ("0.02", "0.8"):
        folder = spec_folder / "hold" / f"tt_input_vpp_{vpp}"
        run = folder / "restart" if (folder / "restart").is_dir() else folder / "first"
        record = demod.read_record(run / "demod.dat", 1.8)
        step_times, values = lock.steps_of(record.time, record.code)
        axis.step(step_times * 1e9, values, where="post", label=f"{float(vpp) * 1000:.0f} mVpp")
    axis.set_xlabel("time from reset (ns)")
    axis.set_ylabel("data code (unwrapped)")
    axis.set_title("hold runs at tt from reset, preset near lock")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Description": plots.NOTE})
    plt.close(figure)


def detector_plot(spec_folder: Path, output: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3))
    folders = sorted((spec_folder / "detector_sign").glob("tt_sample_*"))
    if not folders:
        raise DatasheetError(f"{spec_folder / 'detector_sign'}: no mismatch samples at tt")
    for folder in folders:
        points = detector.read_points(folder / detector.FILENAME)
        for side in (-1, 1):
            offsets = sorted(offset for offset in points if offset * side > 0)
            axis.plot(offsets, [points[offset] for offset in offsets], marker=".", color="tab:blue", alpha=0.4)
    axis.axhline(0.0, color="black", linewidth=0.8)
    axis.set_xlabel("sampling offset from lock (deg)")
    axis.set_ylabel("late_full, averaged (mV)")
    axis.set_title(f"detector early/late at 50 mVpp, tt, {len(folders)} mismatch samples")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Description": plots.NOTE})
    plt.close(figure)


def limiter_plot(spec_folder: Path, output: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        table = np.loadtxt(spec_folder / "limiter_gain" / corner / "limiter_gain.txt", ndmin=2)
        axis.semilogx(table[:, 0], table[:, 1], label=corner)
    axis.axvline(1.4e9, color="black", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("limiter gain, pins to third stage, limiter_gain")
    axis.legend(ncol=4, fontsize="small")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Description": plots.NOTE})
    plt.close(figure)


def controller_section(spec_folder: Path) -> str:
    log = spec_folder / "controller_flow" / "tt" / "command.log"
    try:
        figures = {name: spice.figure(log, name) for name in ("cells", "area_um2", "width_um", "height_um")}
    except ValueError as error:
        raise DatasheetError(f"controller_flow: {error}") from None
    return (f"The controller, routed on sky130hd at 175 MHz, holds {figures['cells']:.0f} cells in "
            f"{figures['width_um']:.1f} x {figures['height_um']:.1f} um ({figures['area_um2']:.0f} um2).")


def write(run: Path, output: Path, name: str) -> str:
    spec_folder = run / "spec"
    output.mkdir(parents=True, exist_ok=True)
    lock_plot(spec_folder, output / "datasheet_lock.png")
    detector_plot(spec_folder, output / "datasheet_detector.png")
    limiter_plot(spec_folder, output / "datasheet_limiter_gain.png")
    plots.interpolator_plot(spec_folder, output / "interpolator_sweep.png")
    sections = [
        f"<!-- generated by python3 -m seizecarrier.datasheet from {name}; edit the generator, not this file -->",
        "# seizecarrier datasheet",
        DESCRIPTION,
        "```\n" + DIAGRAM + "\n```",
        "## Ports",
        markdown_table(("port", "direction", "function"), PORTS),
        "The controller (rtl/controller.sv) drives the interpolator controls:",
        markdown_table(("port", "direction", "function"), CONTROLLER_PORTS),
        "## Operating conditions",
        markdown_table(("condition", "value"), CONDITIONS),
        "## Results",
        f"Every row of the specification and the project's own rows, from {name}. The worst figure is "
        "taken over the corners and samples that the row runs. Whole-circuit rows simulate the extracted "
        "interpolators with the other blocks as schematics and estimated wire loads.",
        row_table(spec_folder),
        "## Acquisition from reset",
        "Each demod run starts from reset at 50 mVpp, at a carrier phase set by its corner and mismatch "
        "sample. Lock is the first turn of the code after which it keeps within six codes of its mean for "
        "80 ns, and errors are counted over the bits after it. The sampling phase is the data clock's "
        "crossing after the limited carrier's, in degrees (90 is the carrier's peak). Every run starts "
        "from its operating point, so lock times count from the release of reset with the bias settled, "
        "and reset is to be released only after the bias has started.",
        acquisition_section(spec_folder),
        "## Sampling-phase budget",
        "The data sample sits 90 degrees after the rising crossing that the loop tracks. The noise line is "
        "an estimate: ngspice has no periodic noise analysis, so the limiter's output noise from .noise, "
        "referred to its input by the gain at the carrier, is taken as jitter at the zero crossing.",
        budget.table(spec_folder),
        "## Model against the transistors",
        "The model takes each unit's current from operating points, and the harmonics of the gate drives "
        "and the summing node from short transients at eight codes, of the extracted interpolator at the same "
        "corner. It is held to the 64-code sweep of the extracted interpolator in the same run. Its error "
        "count at 20 mVpp runs the controller's exact sequence over 100,000 bits at eight carrier phases, "
        "with the jitter and the 3-sigma duty-cycle error placed against the data sample; it leaves out "
        "the detector's clock skew, which the budget counts.",
        model_section(spec_folder),
        "## Plots",
        "![interpolator step and INL against code, extracted, every corner](interpolator_sweep.png)",
        "![code from reset at 20 and 800 mVpp](datasheet_lock.png)",
        "![detector early/late characteristic](datasheet_detector.png)",
        "![limiter gain against frequency](datasheet_limiter_gain.png)",
        "## Layout",
        "![interpolator layout](interpolator_layout.png)",
        controller_section(spec_folder),
        "![routed controller](controller_layout.png)",
    ]
    text = "\n\n".join(sections) + "\n"
    (output / "datasheet.md").write_text(text)
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/seizecarrier"),
                        help="folder of a whole signoff run of signoff/seizecarrier.toml")
    parser.add_argument("--name", default="the last signoff run in build/signoff/seizecarrier",
                        help="how the datasheet names the run")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        write(args.run, args.output, args.name)
    except (OSError, KeyError, ValueError, DatasheetError, budget.BudgetError, sweep.SweepError,
            detector.DetectorError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
