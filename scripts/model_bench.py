"""Channel model: parameters from block runs, then the model against the transistors"""

import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402

DECKS = "benches/model"
OSDI = "build/model/logamp_channel.osdi"
VVP = "build/rtl/wake_sequencer.vvp"
STEPS_MV = (1.0, 10.0, 100.0)
AM_FRAMES = 14
C_LOAD = 1e-12
HOLD_TIME = 600e-6

# ngspice settings of the sign-off's own runs, so that the kit behaves the same here
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LOG_FAULTS = re.compile(r"^Error|failed!|Timestep too small|simulation\(s\) aborted|"
                        r"no such vector|incomplete or empty netlist|Unable to open", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


class Run:
    """One corner's run folder: decks, includes and ngspice processes."""

    def __init__(self, folder, header, netlist, root, osdi):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.osdi = osdi
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
            handle.write(f"osdi {osdi}\n")
        # Link the sequencer's VVP file into each deck folder under a lower-case name, because
        # ngspice lower-cases the deck's text, sim_args included, and a run folder may not be.
        self.vvp = os.path.join(root, VVP)
        if not os.path.isfile(self.vvp):
            raise BenchError(f"{VVP} is missing; build it with make")
        with open(os.path.join(root, "benches/sequencer.inc")) as handle:
            sequencer = handle.read()
        if f"$ROOT/{VVP}" not in sequencer:
            raise BenchError(f"benches/sequencer.inc does not name $ROOT/{VVP}")
        sequencer = sequencer.replace(f"$ROOT/{VVP}", f"./{os.path.basename(VVP)}")
        with open(os.path.join(folder, "sequencer.inc"), "w") as handle:
            handle.write(sequencer)

    def write_deck(self, name, template, replace=None, dut=None):
        """Write NAME.sp from a template in benches/model, with the header and cells first."""
        with open(os.path.join(self.root, DECKS, template)) as handle:
            title, _, body = handle.read().partition("\n")
        body = body.replace("@ROOT@", self.root)
        for key, value in (replace or {}).items():
            body = body.replace(f"@{key}@", value)
        left = sorted(set(re.findall(r"@[A-Z]+@", body)))
        if left:
            raise BenchError(f"{template}: placeholders not filled: {', '.join(left)}")
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        links = {".spiceinit": os.path.join(self.folder, ".spiceinit"),
                 "sequencer.inc": os.path.join(self.folder, "sequencer.inc"),
                 os.path.basename(VVP): self.vvp}
        for link, source in links.items():
            target = os.path.join(folder, link)
            if not os.path.exists(target):
                os.symlink(source, target)
        if dut is not None:
            with open(os.path.join(folder, "dut.inc"), "w") as handle:
                handle.write(dut)
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        return folder

    def start(self, name):
        folder = os.path.join(self.folder, name)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        return name, process, log, time.time()

    def finish(self, job):
        name, process, log, started = job
        status = process.wait()
        log.close()
        path = os.path.join(self.folder, name, f"{name}.log")
        with open(path) as handle:
            faults = [line.strip() for line in handle if LOG_FAULTS.search(line)]
        if status != 0 or faults:
            detail = "; ".join(faults[:4]) or f"exit {status}"
            raise BenchError(f"{name}: ngspice failed ({detail}), see {path}")
        say(f"{name} done in {time.time() - started:.0f} s")
        return os.path.join(self.folder, name)

    def simulate(self, name):
        say(f"running {name}")
        return self.finish(self.start(name))


def read_print(folder, name, key):
    """A value that a deck printed as 'key = number'."""
    path = os.path.join(folder, f"{name}.log")
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*{key}\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
    raise BenchError(f"{path}: no value for {key}")


def dut_transistors(root):
    return (f".include {root}/cells/logamp_channel.spice\n"
            ".subckt dut VDD VSS INP INN OUT SLEEP ISOLATE HOLD\n"
            "X1 VDD VSS INP INN OUT SLEEP ISOLATE HOLD logamp_channel\n"
            ".ends dut\n")


def dut_model(parameters):
    card = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return (f".model channel_model logamp_channel {card}\n"
            ".subckt dut VDD VSS INP INN OUT SLEEP ISOLATE HOLD\n"
            "N1 VDD VSS INP INN OUT SLEEP ISOLATE HOLD channel_model\n"
            ".ends dut\n")


def steps_replacements(amplitudes_mv, carrier_phase=None, carrier_hz=None):
    # a carrier phase starts the tone from zero at its first upward crossing, as channel_steps does
    frequency = "{carrier_hz}" if carrier_hz is None else f"{carrier_hz:.8g}"
    argument = f"2*pi*{frequency}*time"
    if carrier_phase is not None and carrier_phase % 360 != 0:
        period = "carrier_hz" if carrier_hz is None else f"{carrier_hz:.8g}"
        delay = f"{{(360-{carrier_phase % 360:.8g})/(360*{period})}}"
        argument = f"2*pi*{frequency}*max(time - {delay}, 0)"
    channels, saves, measures = [], [], []
    for index, amplitude in enumerate(amplitudes_mv, start=1):
        channels += [
            f"BSRC{index} src{index} inn{index} V = {amplitude:.6g}m*sin({argument})",
            f"CSRC{index} src{index} inp{index} 1n",
            f"XCH{index} vdd 0 inp{index} inn{index} out{index} sleep isolate hold dut",
            f"CL{index} out{index} 0 1p"]
        saves.append(f"v(out{index})")
        measures += [
            f"meas tran a{index} find v(out{index}) at=2.9m",
            f"meas tran b{index} find v(out{index}) at=3.9m",
            f"echo {amplitude:.6g} $&a{index} $&b{index} >> held.txt"]
    return {"CHANNELS": "\n".join(channels), "SAVES": " ".join(saves),
            "MEASURES": "\n".join(measures)}


def am_replacements(frames):
    edges = ["0 {vdd}", "0.4m {vdd}", "0.40001m 0"]
    for frame in range(1, frames):
        edges += [f"{frame}m 0", f"{frame}.00001m {{vdd}}", f"{frame}.4m {{vdd}}",
                  f"{frame}.40001m 0"]
    lines = []
    for start in range(0, len(edges), 6):
        lines.append(" ".join(edges[start:start + 6]))
    return {"ENABLE": "\n+ ".join(lines), "FRAMES": str(frames),
            "STOP": f"{frames + 0.1:.1f}m"}


def characterise(run):
    """Block runs at this corner and the model parameters fitted to them."""
    parameters = {}
    figures = {}

    # stage law, loop corner and the stages' common mode
    folder = run.write_deck("front", "front.sp")
    run.simulate("front")
    _, taps = model_fit.read_columns(os.path.join(folder, "front.txt"), 6)
    for index in range(5):
        gain, limit = model_fit.fit_stage(taps[:, index], taps[:, index + 1])
        parameters[f"a{index + 1}"] = gain
        parameters[f"l{index + 1}"] = limit
    vcm = read_print(folder, "front", "vcm_v")
    parameters["vcm"] = vcm
    parameters["f_loop"] = read_print(folder, "front", "loop_hz")
    figures["stage_gain"] = float(np.mean([parameters[f"a{k}"] for k in range(2, 6)]))
    figures["stage1_gain"] = parameters["a1"]
    figures["stage_limit_mv"] = 1e3*float(np.mean([parameters[f"l{k}"] for k in range(1, 6)]))
    figures["loop_hz"] = parameters["f_loop"]

    # rectifier laws at the stages' common mode
    limit = float(np.mean([parameters[f"l{k}"] for k in range(1, 6)]))
    folder = run.write_deck("rectifier", "rectifier.sp", {"VCM": f"{vcm:.6f}",
                                                           "LIMIT": f"{limit:.6f}"})
    run.simulate("rectifier")
    v, low = model_fit.read_columns(os.path.join(folder, "rectifier_low.txt"), 3)
    _, high = model_fit.read_columns(os.path.join(folder, "rectifier_high.txt"), 3)
    for column, prefix in ((0, "in"), (1, "rect"), (2, "deg")):
        floor, peak, knee, shape = model_fit.fit_rectifier(v, low[:, column])
        parameters.update({f"{prefix}_i0": floor, f"{prefix}_im": peak, f"{prefix}_vk": knee,
                           f"{prefix}_p": shape})
    # matched law from the carrier-rate means under stage-limited sines, which fall under the DC law
    carrier = model_fit.read_table(os.path.join(folder, "rectifier_carrier.txt"), 2)
    dc_law = (parameters["rect_im"], parameters["rect_vk"], parameters["rect_p"])
    peak, knee, shape = model_fit.fit_rectifier_carrier(carrier[:, 0], carrier[:, 1],
                                                        parameters["rect_i0"], dc_law, limit)
    parameters.update({"rect_im": peak, "rect_vk": knee, "rect_p": shape})
    figures["rect_dc_max_na"] = 1e9*dc_law[0]
    parameters["rect_lambda"] = model_fit.output_conductance(v, low[:, 1], high[:, 1], 0.2, 0.9)
    parameters["rect_vref"] = 0.2
    figures["rect_max_na"] = 1e9*parameters["rect_im"]
    figures["rect_floor_na"] = 1e9*parameters["rect_i0"]
    figures["in_max_na"] = 1e9*parameters["in_im"]
    figures["deg_max_na"] = 1e9*parameters["deg_im"]

    # envelope filter
    folder = run.write_deck("envelope", "envelope.sp")
    run.simulate("envelope")
    current, nodes = model_fit.read_columns(os.path.join(folder, "envelope_dc.txt"), 11)
    r_sum, follower, span = model_fit.fit_envelope(current, nodes)
    poles = model_fit.read_table(os.path.join(folder, "envelope_poles.txt"), 2, rows=10)[:, 1]
    parameters["r_sum"] = r_sum
    parameters["c_sum"] = 1.0/(2.0*np.pi*poles[0]*r_sum)
    for index in range(1, 10):
        parameters[f"pole{index + 1}"] = poles[index]
    for index, key in enumerate(("fol_o0", "fol_o1", "fol_o2", "fol_o3", "fol_o4", "fol_floor",
                                 "fol_soft")):
        parameters[key] = follower[index]
    parameters["fol_lo"] = span[0]
    parameters["fol_hi"] = span[1]
    figures["r_sum_mohm"] = 1e-6*r_sum
    figures["pole_min_hz"] = float(np.min(poles))
    figures["pole_max_hz"] = float(np.max(poles))
    figures["follower_offset_mv"] = 1e3*(model_fit.follower(0.5, *follower) - 0.5)

    # track-and-hold
    folder = run.write_deck("track_hold", "track_hold.sp")
    run.simulate("track_hold")
    table = model_fit.read_table(os.path.join(folder, "track_hold.txt"), 3, rows=3)
    c_hold = read_print(folder, "track_hold", "c_hold")
    tau = read_print(folder, "track_hold", "track_tau")
    q0, q1, i0, g = model_fit.fit_track_hold(table[:, 0], table[:, 1], table[:, 2], c_hold,
                                             C_LOAD, HOLD_TIME)
    parameters.update({"c_hold": c_hold, "r_track": tau/(c_hold + C_LOAD), "q_ped0": q0,
                       "q_ped1": q1, "i_droop0": i0, "g_droop": g})
    figures["pedestal_mv"] = 1e3*float(np.max(np.abs(table[:, 1])))
    figures["droop_mv"] = 1e3*float(np.max(np.abs(table[:, 2])))
    return parameters, figures


def read_steps(folder):
    table = model_fit.read_table(os.path.join(folder, "held.txt"), 3, rows=len(STEPS_MV))
    if not np.allclose(table[:, 0], STEPS_MV):
        raise BenchError(f"{folder}/held.txt: amplitudes {table[:, 0]} are not {STEPS_MV}")
    return table


def read_am(folder):
    return model_fit.read_table(os.path.join(folder, "held_am.txt"), 2, rows=AM_FRAMES - 1)


def main():
    parser = argparse.ArgumentParser(prog="model_bench.py", description=__doc__)
    parser.add_argument("--am", choices=("auto", "yes", "no"), default="auto",
                        help="compare the AM record too (auto: at corner tt only)")
    options = parser.parse_args()

    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        value = os.environ.get(key, "")
        if not value:
            raise BenchError(f"{key} is not set; run this through signoff")
        environment[key] = value
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(environment[key]):
            raise BenchError(f"{key} names {environment[key]}, which does not exist")
    root = os.getcwd()
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        raise BenchError(f"{OSDI} is missing; build it with make")
    corner = environment["SIGNOFF_CORNER"]
    with_am = options.am == "yes" or (options.am == "auto" and corner == "tt")

    run = Run(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
              environment["SIGNOFF_NETLIST"], root, osdi)
    say(f"corner {corner}, run folder {run.folder}")

    # start the transistor references, which take longest
    jobs = []
    try:
        run.write_deck("steps_transistors", "steps.sp", steps_replacements(STEPS_MV),
                       dut_transistors(root))
        jobs.append(run.start("steps_transistors"))
        say("started steps_transistors")
        if with_am:
            run.write_deck("am_transistors", "am.sp", am_replacements(AM_FRAMES),
                           dut_transistors(root))
            jobs.append(run.start("am_transistors"))
            say("started am_transistors")

        parameters, figures = characterise(run)
        with open(os.path.join(run.folder, "model_parameters.txt"), "w") as handle:
            handle.write(f"# logamp_channel model parameters, corner {corner}\n")
            for key, value in parameters.items():
                handle.write(f"{key} {value:.8g}\n")
        model = dut_model(parameters)
        with open(os.path.join(run.folder, "model.inc"), "w") as handle:
            handle.write(model)

        # run the model on the same stimuli
        run.write_deck("steps_model", "steps.sp", steps_replacements(STEPS_MV), model)
        model_steps = read_steps(run.simulate("steps_model"))
        if with_am:
            run.write_deck("am_model", "am.sp", am_replacements(AM_FRAMES), model)
            model_am = read_am(run.simulate("am_model"))

        say("waiting for the transistor references")
        folders = [run.finish(job) for job in jobs]
        transistor_steps = read_steps(folders[0])

        # held output against the transistors, through the transistors' own log slope
        slope, _ = model_fit.log_slope(STEPS_MV, transistor_steps[:, 2])
        errors = model_fit.error_db(model_steps[:, 1:], transistor_steps[:, 1:], slope)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"slope_mv_db = {1e3*slope/model_fit.DB_PER_NEPER:.6g}")
        for row, amplitude in enumerate(STEPS_MV):
            print(f"err_{amplitude:g}mv_db = {np.max(np.abs(errors[row])):.4g}")
        print(f"err_db = {np.max(np.abs(errors)):.4g}")
        if with_am:
            transistor_am = read_am(folders[1])
            am_errors = model_fit.error_db(model_am[2:, 1], transistor_am[2:, 1], slope)
            print(f"am_err_db = {np.max(np.abs(am_errors)):.4g}")
            print(f"am_rms_db = {np.sqrt(np.mean(am_errors**2)):.4g}")
    finally:
        # stop any reference still running, so that a failed run leaves no simulation behind
        for _, process, _, _ in jobs:
            if process.poll() is None:
                process.kill()
                process.wait()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
