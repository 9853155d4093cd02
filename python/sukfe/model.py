import argparse
import math
import re
import subprocess
import resource
import sys
from pathlib import Path

import numpy

from . import detect, ecg

ROOT = Path(__file__).resolve().parents[2]
LEVELS = {"lna": "spice/lna.spice", "bpf": "spice/bpf.spice", "pga": "spice/pga.spice", "chain": "spice/sukfe.spice"}
STAGES = ("lna", "bpf", "pga")
MIDBAND_HZ = 10.0
# the ac bench's transient op: one analysis follows it in each deck
TRANSIENT_OP = "optran 0 0 0 1u 12m 0"
NOISE_BAND_HZ = (0.01, 1e3)
RECORD_RATE_HZ = 2000.0
RECORD_S = 60.0
SAMPLE_HZ = 512.0
CODES = 64
NOISE_SEED = 11
ECG_SEED = 1
SINE_HZ = 10.0
SINE_PP_V = 1e-3
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|^Too (few|many) parameters")


class ModelError(Exception):
    pass


# deck writing

def subcircuit(path, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", Path(path).read_text())
    if not found:
        raise ModelError(f"{path} holds no subcircuit {name}")
    return found[0]


def levels(root=ROOT):
    return "\n\n".join(subcircuit(root / path, name) for name, path in LEVELS.items())


def circuit(path, root=ROOT):
    """The deck's circuit without its title, comments, control block and .end, with its own includes read in."""
    path = Path(path)
    lines = path.read_text().split("\n")
    if path.suffix == ".sp":
        lines = lines[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        control = word.startswith(".control") or control and not word.startswith(".endc")
        if control or word.startswith((".endc", "*")) or word == ".end":
            continue
        included = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if not included:
            kept.append(line)
            continue
        # the project's cells come from the netlist that signoff gives, and its levels from levels()
        other = (path.parent / included[1]).resolve()
        if other.parent != (root / "spice").resolve():
            kept.append(circuit(other, root))
    return "\n".join(kept)


def deck(title, header, netlist, body, control):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', levels(), body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def model_circuit(osdi, parameters, vcm, sources, analysis):
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return "\n".join([
        "sukfe model at the extracted parameters",
        f".model chain_model sukfe {values}",
        f"vcm vcm 0 {vcm}",
        *sources,
        "nchain inp inn vcm aout chain_model",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        *analysis,
        ".endc",
        ".end",
        ""])


def model_deck(osdi, parameters, vcm):
    return model_circuit(osdi, parameters, vcm, ["vinp inp vcm dc 0 ac 0.5", "vinn inn vcm dc 0 ac -0.5"],
                         ["ac dec 20 1e-6 10k", "wrdata model_ac.dat v(aout)"])


def record_deck(osdi, parameters, vcm, source, name, stop):
    """The model driven between inp and inn by a record file, with steps of a fifth of the record's sample interval.

    The record is read by XSPICE's filesource, which interpolates linearly between its points as a pwl source does.
    An inline pwl of 120,001 points took 33 s of CPU for the 60 s record, since ngspice searches it from its first
    point at every step, and filesource took 2.5 s."""
    step = 0.2 / RECORD_RATE_HZ
    return model_circuit(osdi, parameters, vcm, [
        "vinn inn vcm 0",
        "arecord %vd([inp inn]) record",
        f'.model record filesource (file="{source}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
        "timerelative=false amplstep=false)"],
        [f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", f"wrdata {name}.dat v(aout)"])


def sine_deck(osdi, parameters, vcm, name, stop, step=10e-6):
    amplitude = SINE_PP_V / 4
    return model_circuit(osdi, parameters, vcm, [f"vinp inp vcm sin(0 {amplitude:.6g} {SINE_HZ:g})",
                                                 f"vinn inn vcm sin(0 {-amplitude:.6g} {SINE_HZ:g})"],
                         [f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", f"wrdata {name}.dat v(aout)"])


# running

def run(folder, name, text):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or ERRORS.search(output):
        raise ModelError(f"ngspice failed on {name}.sp, see {folder / name}.log")
    return output


def compile_model(source, osdi):
    done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode or not Path(osdi).exists():
        raise ModelError(f"openvaf failed on {source}: {done.stdout}{done.stderr}")


# parsing

def read_columns(path, count, what):
    """Rows of finite numbers from a wrdata file, each with count columns, at least two of them."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise ModelError(f"{path}: expected {what} in '{line}'")
        numbers = [float(word) for word in words]
        if not all(map(math.isfinite, numbers)):
            raise ModelError(f"{path}: '{line}' is not finite")
        rows.append(numbers)
    if len(rows) < 2:
        raise ModelError(f"{path} holds fewer than two rows of {what}")
    return rows


def read_response(path):
    """Frequency and complex response from wrdata of one complex vector."""
    rows = read_columns(path, 3, "frequency, real and imaginary part")
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def read_sweep(path):
    """Swept value and result from wrdata of one real vector."""
    rows = read_columns(path, 2, "swept value and result")
    return [row[0] for row in rows], [row[1] for row in rows]


# extraction

def decibels(value):
    return 20 * math.log10(abs(value))


def gain_at(frequency, response, at=MIDBAND_HZ):
    """Signed gain at one frequency, its magnitude interpolated on a log axis and its sign from the real part."""
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low)
            level = decibels(response[index]) * (1 - share) + decibels(response[index + 1]) * share
            near = response[index] if share < 0.5 else response[index + 1]
            return math.copysign(10 ** (level / 20), near.real)
    raise ModelError(f"{at} Hz is outside the sweep")


def _crossing(frequency, level, target, indices):
    for before, after in zip(indices, indices[1:]):
        if level[after] < target <= level[before]:
            share = (level[before] - target) / (level[before] - level[after])
            return 10 ** (math.log10(frequency[before]) * (1 - share) + math.log10(frequency[after]) * share)
    return None


def corners(frequency, response):
    """Lower and upper 3 dB corners about the peak, interpolated on a log axis."""
    level = [decibels(value) for value in response]
    peak = max(range(len(level)), key=level.__getitem__)
    target = level[peak] - 10 * math.log10(2)
    low = _crossing(frequency, level, target, list(range(peak, -1, -1)))
    high = _crossing(frequency, level, target, list(range(peak, len(level))))
    if low is None or high is None:
        raise ModelError("the response does not fall 3 dB below its peak on both sides")
    return low, high


def pole_pair(frequency, f_low, f_high):
    return 1 / abs((1 - 1j * f_low / frequency) * (1 + 1j * frequency / f_high))


def stage(frequency, response):
    """Midband gain, which the pole pair brings back to the stage's own gain at 10 Hz, and its corners."""
    f_low, f_high = corners(frequency, response)
    gain = gain_at(frequency, response) / pole_pair(MIDBAND_HZ, f_low, f_high)
    return {"gain": gain, "f_low": f_low, "f_high": f_high}


def output_limit(output, rest):
    """V_sat as the nearer of the two levels that an overdriven stage's output reaches, measured from its rest level."""
    if not output:
        raise ModelError("no transient to take the output limit from")
    high, low = max(output) - rest, rest - min(output)
    if high <= 0 or low <= 0:
        raise ModelError("the output does not swing to both sides of its rest level")
    return min(high, low)


# records

def shaped_noise(frequency, density, count, rate, seed):
    """Seeded Gaussian noise whose one-sided density follows density (V/rtHz), interpolated on log axes.

    White noise of unit variance at rate has a one-sided density of 2 / rate, so each bin is scaled by
    density * sqrt(rate / 2). Below the lowest frequency the density is held, and the dc bin is zero."""
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if len(frequency) < 2 or not (numpy.all(numpy.isfinite(density)) and numpy.all(density > 0)):
        raise ModelError("the noise density is missing, not finite or not positive")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("the noise frequencies do not rise")
    if frequency[0] > 0.05 or frequency[-1] < rate / 2 * (1 - 1e-9):
        raise ModelError(f"the noise density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not 0.05 Hz to {rate / 2:g} Hz")
    white = numpy.random.default_rng(seed).standard_normal(count)
    bins = numpy.fft.rfftfreq(count, 1 / rate)
    target = numpy.exp(numpy.interp(numpy.log(numpy.maximum(bins, frequency[0])), numpy.log(frequency),
                                    numpy.log(density)))
    target[0] = 0
    return numpy.fft.irfft(numpy.fft.rfft(white) * target * math.sqrt(rate / 2), count)


def write_record(path, times, values):
    numpy.savetxt(path, numpy.column_stack([times, values]), fmt="%.9g")


def threshold_code(r_amplitude, gain, vdd):
    """Highest code whose threshold, code * vdd / 64 above vcm, lies below half the R-wave's peak at aout,
    taken as the R-wave's amplitude times the gain at 10 Hz."""
    half = 0.5 * r_amplitude * abs(gain)
    codes = [code for code in range(CODES) if code * vdd / CODES < half]
    if not codes:
        raise ModelError("no threshold code lies below half the R-wave's peak")
    return max(codes)


def sampled_decisions(time, aout, vcm, threshold, rate=SAMPLE_HZ):
    """Times of the samples at rate within the run and whether aout stands above the threshold at each."""
    time, aout = numpy.asarray(time, dtype=float), numpy.asarray(aout, dtype=float)
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0) or not numpy.all(numpy.isfinite(aout)):
        raise ModelError("the output is missing, out of order or not finite")
    samples = numpy.arange(math.floor(time[-1] * rate) + 1) / rate
    samples = samples[samples >= time[0]]
    return samples, numpy.interp(samples, time, aout) - vcm > threshold


def record_score(peaks, found, duration):
    """Detected share of R-waves in % and false runs per minute.

    A run belongs to the nearest R peak when its first decision lies within detect.ASSOCIATION_S of it, as in the
    detection bench, and an R-wave with such a run is detected. A run that belongs to no R peak is false."""
    if not peaks:
        raise ModelError("no R peaks")
    owned, false = detect.assign(peaks, found)
    detected = sum(1 for starts in owned.values() if starts)
    return 100 * detected / len(peaks), false * 60 / duration


def harmonic_distortion(time, output, frequency, harmonics=10):
    """THD in % from the FFT of a whole number of periods, sampled uniformly."""
    time, output = numpy.asarray(time, dtype=float), numpy.asarray(output, dtype=float)
    if len(time) < 4 * harmonics or not numpy.all(numpy.isfinite(output)):
        raise ModelError("too few or non-finite samples for the distortion")
    periods = (time[-1] - time[0] + (time[1] - time[0])) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ModelError(f"the samples span {periods:.6g} periods, not a whole number")
    spectrum = numpy.abs(numpy.fft.rfft(output - numpy.mean(output)))
    bins = [k * round(periods) for k in range(1, harmonics + 1) if k * round(periods) < len(spectrum)]
    if len(bins) < 2 or spectrum[bins[0]] == 0:
        raise ModelError("no fundamental or harmonics within the samples")
    return 100 * math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / spectrum[bins[0]]


# benches

def with_sine(body, amplitudes, frequency=MIDBAND_HZ):
    """Give each named source a sine about its dc level."""
    for name, amplitude in amplitudes.items():
        found = re.search(rf"(?im)^({name}\s.*?\bdc\s+(\S+).*)$", body)
        if not found:
            raise ModelError(f"the deck has no source {name} with a dc level")
        body = body.replace(found[1], f"{found[1]} sin({found[2]} {amplitude:.6g} {frequency:g})", 1)
    return body


def stage_runs(header, netlist, folder, vdd, vcm):
    """Pole pair and gain from each stage's ac run, then its output limit under a sine 1.5 times too large for the supply.

    Both runs take the chain's transient op, since a plain op of these stages falls back to a transient one that leaves
    the pseudo-resistor nodes unsettled. The overdriven run's first point gives that operating point's output offset."""
    parameters, offsets = {}, {}
    setups = {"lna": ("v(outp) - v(outn)", "1e6", {"vinp": 0.5, "vinn": -0.5}, 0.0),
              "bpf": ("v(out)", "1e4", {"vinp": 0.5, "vinn": -0.5}, vcm),
              "pga": ("v(aout)", "1e5", {"vin": 1.0}, vcm)}
    for name, (output, span, sources, rest) in setups.items():
        body = circuit(ROOT / f"benches/model/{name}.inc")
        run(folder, f"{name}_ac", deck(f"{name} stage ac", header, netlist, body,
                                      [TRANSIENT_OP, "ac dec 20 1e-6 " + span, f"let out = {output}", f"wrdata {name}_ac.dat out"]))
        found = stage(*read_response(folder / f"{name}_ac.dat"))

        drive = 1.5 * vdd / abs(found["gain"])
        driven = with_sine(body, {source: share * drive for source, share in sources.items()})
        run(folder, f"{name}_tran", deck(f"{name} stage overdriven", header, netlist, driven,
                                        [TRANSIENT_OP, "tran 50u 200m", f"let out = {output}", f"wrdata {name}_tran.dat out"]))
        time, swing = read_sweep(folder / f"{name}_tran.dat")
        settled = [value for moment, value in zip(time, swing) if moment >= 1 / MIDBAND_HZ]
        parameters |= {f"{name}_{key}": value for key, value in found.items()}
        parameters[f"{name}_v_sat"] = output_limit(settled, rest)
        offsets[f"{name}_op_offset_mv"] = (swing[0] - rest) * 1000
    return parameters, offsets


def chain_run(header, netlist, folder):
    body = circuit(ROOT / "benches/ac.sp")
    run(folder, "chain_ac", deck("chain ac", header, netlist, body,
                                 [TRANSIENT_OP, "save aout", "ac dec 20 1e-6 10k", "wrdata chain_ac.dat v(aout)"]))
    return read_response(folder / "chain_ac.dat")


def noise_run(header, netlist, folder):
    """Input-referred density of the chain, with the settings and circuit of the noise bench, over NOISE_BAND_HZ."""
    body = circuit(ROOT / "benches/noise.sp")
    low, high = NOISE_BAND_HZ
    run(folder, "chain_noise", deck("chain input noise", header, netlist, body,
                                    [TRANSIENT_OP, f"noise v(aout, vcm) vecg dec 10 {low:g} {high:g}", "setplot noise1",
                                     "wrdata inoise_spectrum.dat inoise_spectrum"]))
    frequency, density = read_sweep(Path(folder) / "inoise_spectrum.dat")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ModelError(f"the noise run spans {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, density


def model_run(folder, parameters, vcm, source=ROOT / "model/sukfe.va"):
    osdi = Path(folder) / "sukfe.osdi"
    compile_model(source, osdi)
    run(folder, "model_ac", model_deck(osdi, parameters, vcm))
    return read_response(Path(folder) / "model_ac.dat")


def record_run(folder, parameters, vcm, vdd, noise, name, r_amplitude, code):
    """Sensitivity and false runs per minute of the model on a noisy ECG record, sampled against the code's threshold."""
    folder = Path(folder)
    times, values, peaks = ecg.wandering_record(ECG_SEED, RECORD_S, RECORD_RATE_HZ, r_amplitude)
    write_record(folder / f"{name}.txt", times, values + noise)
    run(folder, name, record_deck(folder / "sukfe.osdi", parameters, vcm, f"{name}.txt", name, RECORD_S))
    time, aout = read_sweep(folder / f"{name}.dat")
    samples, high = sampled_decisions(time, aout, vcm, code * vdd / CODES)
    return record_score(peaks, detect.runs(samples, high), RECORD_S)


def sine_run(folder, parameters, vcm, settle=0.5, periods=10):
    """THD of the model at a 1 mVpp sine, from a whole number of periods after the settling time."""
    folder = Path(folder)
    stop = settle + periods / SINE_HZ
    run(folder, "model_sine", sine_deck(folder / "sukfe.osdi", parameters, vcm, "model_sine", stop))
    time, aout = read_sweep(folder / "model_sine.dat")
    rate = 200 * SINE_HZ * 10
    samples = settle + numpy.arange(round(periods / SINE_HZ * rate)) / rate
    if time[-1] < samples[-1]:
        raise ModelError("the sine run ends before its last period")
    return harmonic_distortion(samples, numpy.interp(samples, time, aout), SINE_HZ)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sukfe.model")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vcm", type=float, required=True)
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        parameters, offsets = stage_runs(header, netlist, folder, options.vdd, options.vcm)
        transistor = gain_at(*chain_run(header, netlist, folder))
        model = gain_at(*model_run(folder, parameters, options.vcm))

        frequency, density = noise_run(header, netlist, folder)
        count = round(RECORD_S * RECORD_RATE_HZ) + 1
        noise = shaped_noise(frequency, density, count, RECORD_RATE_HZ, NOISE_SEED)
        code = threshold_code(0.3e-3, model, options.vdd)
        sensitivity, false_runs = record_run(folder, parameters, options.vcm, options.vdd, noise, "record_03", 0.3e-3, code)
        sensitivity_05, false_runs_05 = record_run(folder, parameters, options.vcm, options.vdd, noise, "record_05",
                                                   0.5e-3, 3)
        thd = sine_run(folder, parameters, options.vcm)
    except (ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"gain_error_db": abs(decibels(model) - decibels(transistor)),
               "transistor_gain_db": decibels(transistor), "model_gain_db": decibels(model),
               **parameters, **offsets,
               "sensitivity_pct": sensitivity, "false_runs_per_min": false_runs, "threshold_code": code,
               "sensitivity_05_pct": sensitivity_05, "false_runs_05_per_min": false_runs_05, "thd_pct": thd,
               "record_noise_uvrms": 1e6 * float(numpy.std(noise)),
               "density_1hz_nv": 1e9 * float(numpy.exp(numpy.interp(0.0, numpy.log(frequency), numpy.log(density)))),
               "cpu_s": used.ru_utime + used.ru_stime}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
