import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import noise, wrdata
from ._checks import positive_number, read_text
from .errors import InputError

NGSPICE = "ngspice"
SOURCE_TEMP_C = 16.85  # T0 = 290 K
MIN_GAIN = 1e-6  # voltage gain from the source to nout
RESERVED_ELEMENTS = ("vsrc", "rsrc", "lsrc", "csrc")
RESERVED_NODES = ("src", "srcx")
GAMMA_RINGS = (  # |Gamma| and angles in degrees of the default source set
    (0.0, (0.0,)),
    (0.3, tuple(60.0 * k for k in range(6))),
    (0.6, tuple(22.5 + 45.0 * k for k in range(8))),
)


def default_source_impedances(z0=noise.Z0):
    gammas = [magnitude * np.exp(1j * math.radians(angle)) for magnitude, angles in GAMMA_RINGS for angle in angles]
    return [complex(noise.impedance_from_gamma(gamma, z0)) for gamma in gammas]


@dataclass(frozen=True)
class NoisePoint:
    impedance: complex  # ohm
    density: float  # V/sqrt(Hz), inoise_spectrum
    temperature_c: float  # circuit temperature reported by ngspice

    @property
    def factor(self):
        return float(noise.noise_factor(self.density, self.impedance.real))

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)


@dataclass(frozen=True)
class NoiseParameterRun:
    netlist: Path
    freq: float
    params: noise.NoiseParameters
    points: tuple
    nf50_db: float  # direct run at z0

    @property
    def temperature_c(self):
        return self.points[0].temperature_c

    def figures(self):
        gamma = self.params.gamma_opt
        return {
            "fmin_db": self.params.fmin_db,
            "nf50_db": self.nf50_db,
            "nf50_minus_fmin_db": self.nf50_db - self.params.fmin_db,
            "gamma_opt_mag": abs(gamma),
            "gamma_opt_deg": math.degrees(math.atan2(gamma.imag, gamma.real)),
            "zopt_real_ohm": self.params.zopt.real,
            "zopt_imag_ohm": self.params.zopt.imag,
            "rn_ohm": self.params.rn,
            "fit_residual": self.params.residual_rms,
        }

    def to_dict(self):
        points = []
        for point in self.points:
            points.append({
                "zs_real_ohm": point.impedance.real,
                "zs_imag_ohm": point.impedance.imag,
                "inoise_v_per_sqrt_hz": point.density,
                "noise_factor": point.factor,
                "nf_db": point.nf_db,
                "nf_fit_db": 10 * math.log10(float(self.params.factor_at_impedance(point.impedance))),
            })
        data = {"generated_by": "ovafront noiseparams", "netlist": str(self.netlist), "freq_hz": self.freq,
                "z0_ohm": self.params.z0, "temperature_c": self.temperature_c}
        data.update(self.figures())
        data["nf50_fit_db"] = 10 * math.log10(float(self.params.factor_at_impedance(self.params.z0)))
        data["fit_residual_max"] = self.params.residual_max
        data["points"] = points
        return data


def check_netlist(path):
    path = Path(path)
    text = read_text(path, "netlist")
    lines = [line.strip().lower() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines:
        raise InputError(f"{path}: netlist is empty")

    tokens = set()
    for line in lines:
        fields = re.split(r"[\s()=,]+", line)
        if fields[0] == ".control":
            raise InputError(f"{path}: netlist must not hold a .control block")
        if fields[0] in RESERVED_ELEMENTS:
            raise InputError(f"{path}: element name {fields[0]} is used by the noise source")
        tokens.update(fields)
    for node in RESERVED_NODES:
        if node in tokens:
            raise InputError(f"{path}: node name {node} is used by the noise source")
    return path.resolve()


def source_elements(impedance, freq):
    """Source resistor (noisy) and an ideal L or C for the reactance at freq."""
    resistance, reactance = impedance.real, impedance.imag
    if not (math.isfinite(resistance) and math.isfinite(reactance)) or resistance <= 0:
        raise InputError(f"source impedance {impedance} ohm needs a positive finite real part")
    omega = 2 * math.pi * freq
    if abs(reactance) <= 1e-9 * abs(impedance):
        return [f"rsrc src nin {resistance:.12g}"]
    if reactance > 0:
        return [f"rsrc src srcx {resistance:.12g}", f"lsrc srcx nin {reactance / omega:.12g}"]
    return [f"rsrc src srcx {resistance:.12g}", f"csrc srcx nin {-1 / (omega * reactance):.12g}"]


def write_deck(netlist, impedance, freq, deck, output, title):
    # The source resistor is set to 290 K through dtemp in .control, because
    # the instance parameter temp= does not give 290 K noise in ngspice 45.
    # @rsrc[temp] reads the circuit temperature, but only after an analysis
    # (before one it reads -273.15), and $temp is unset without .temp, so an
    # op is run first.
    lines = [
        title,
        f'.include "{netlist}"',
        "vsrc src 0 dc 0 ac 1",
        *source_elements(impedance, freq),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let tc = @rsrc[temp]",
        f"let dt = {SOURCE_TEMP_C} - tc",
        "alter @rsrc[dtemp] = dt",
        "echo circuit_temp_c = $&tc",
        f"noise v(nout) vsrc lin 1 {freq:.12g} {freq:.12g}",
        f"wrdata {output} inoise_spectrum onoise_spectrum",
        ".endc",
        ".end",
    ]
    Path(deck).write_text("\n".join(lines) + "\n", encoding="utf-8")


def run_ngspice(deck, ngspice=NGSPICE):
    """Run one deck in batch mode and return its output, which is also kept in a .log beside it."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            [ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise InputError(f"{ngspice}: simulator not found on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output, encoding="utf-8")
    if result.returncode != 0:
        raise InputError(f"{deck}: ngspice exited with status {result.returncode} ({_first_error(output)}), see {log}")
    if re.search(r"\berror\b", output, re.IGNORECASE):
        raise InputError(f"{deck}: ngspice reported an error ({_first_error(output)}), see {log}")
    return output


def _first_error(output):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return line.strip()
    return "no error line"


def run_point(netlist, impedance, freq, workdir, name="point", ngspice=NGSPICE):
    """Simulate the netlist driven from one source impedance and return the input noise."""
    netlist = check_netlist(netlist)
    freq = positive_number("freq", freq)
    impedance = complex(impedance)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)

    title = f"{name} zs = {impedance.real:.6g} {impedance.imag:+.6g}j ohm (generated by ovafront.noiseparams)"
    # wrdata takes quotes as part of the file name, so the output is named
    # relative to the work folder, where ngspice runs.
    write_deck(netlist, impedance, freq, deck, output.name, title)
    log = run_ngspice(deck, ngspice)

    if not output.is_file():
        raise InputError(f"{deck}: ngspice wrote no output {output.name}")
    vectors = wrdata.read(output, names=["frequency", "inoise_spectrum", "onoise_spectrum"])
    if vectors["frequency"].size != 1:
        raise InputError(f"{output}: expected one frequency point, got {vectors['frequency'].size}")
    if not math.isclose(vectors["frequency"][0], freq, rel_tol=1e-6):
        raise InputError(f"{output}: noise at {vectors['frequency'][0]:g} Hz, not {freq:g} Hz")
    density = float(vectors["inoise_spectrum"][0])
    if density <= 0:
        raise InputError(f"{output}: input noise density {density:g} is not positive")

    # ngspice refers the output noise to the input even when no signal reaches
    # nout (it then divides by a floor gain), so that case is refused here.
    gain = float(vectors["onoise_spectrum"][0]) / density
    if gain < MIN_GAIN:
        raise InputError(f"{output}: gain from the source to nout is {gain:.3g}, is the two-port connected to nin?")
    return NoisePoint(impedance=impedance, density=density, temperature_c=_circuit_temperature(deck, log))


def _circuit_temperature(deck, log):
    echoed = re.findall(r"^circuit_temp_c = (\S+)", log, re.MULTILINE)
    analyses = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if len(echoed) != 1 or not analyses:
        raise InputError(f"{deck}: circuit temperature missing from the ngspice output")
    try:
        temperature = float(echoed[0])
        reported = [float(value) for value in analyses]
    except ValueError:
        raise InputError(f"{deck}: circuit temperature in the ngspice output is not a number") from None
    if any(abs(value - temperature) > 1e-6 for value in reported):
        raise InputError(f"{deck}: source temperature set from {temperature} C, analysis ran at {reported} C")
    return temperature


def measure(netlist, freq, workdir, source_impedances=(), include_default=True, z0=noise.Z0, ngspice=NGSPICE):
    """Noise factors over a set of source impedances, their fit and a direct run at z0.

    The load at nout counts as part of the two-port, so it should be made
    noiseless (noisy=0) unless its noise is meant to be included.
    """
    netlist = check_netlist(netlist)
    freq = positive_number("freq", freq)
    z0 = positive_number("z0", z0)

    impedances = [complex(z0)]
    candidates = (default_source_impedances(z0) if include_default else []) + [complex(z) for z in source_impedances]
    for impedance in candidates:
        if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance.real <= 0:
            raise InputError(f"source impedance {impedance} ohm needs a positive finite real part")
        if all(abs(impedance - known) > 1e-9 * z0 for known in impedances):
            impedances.append(impedance)
    if len(impedances) < noise.MIN_POINTS:
        raise InputError(f"{len(impedances)} source impedances, the fit needs at least {noise.MIN_POINTS}")

    points = tuple(
        run_point(netlist, impedance, freq, workdir, f"point_{index:02d}", ngspice)
        for index, impedance in enumerate(impedances)
    )
    params = noise.fit(
        [1 / point.impedance for point in points], [point.factor for point in points], z0=z0
    )
    return NoiseParameterRun(netlist=netlist, freq=freq, params=params, points=points, nf50_db=points[0].nf_db)


def write_json(run, path):
    path = Path(path)
    if path.parent and not path.parent.is_dir():
        raise InputError(f"{path}: folder {path.parent} does not exist")
    path.write_text(json.dumps(run.to_dict(), indent=2) + "\n", encoding="utf-8")


def read_json(path):
    """Frequency and noise parameters from a file written by write_json."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such noise-parameter file")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise InputError(f"{path}: not a JSON file ({exc})") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a noise-parameter file")
    keys = ("freq_hz", "z0_ohm", "fmin_db", "zopt_real_ohm", "zopt_imag_ohm", "rn_ohm")
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: {key} missing or not a finite number")
        values[key] = float(value)
    for key in ("freq_hz", "z0_ohm", "rn_ohm", "zopt_real_ohm"):
        if values[key] <= 0:
            raise InputError(f"{path}: {key} must be positive")
    zopt = complex(values["zopt_real_ohm"], values["zopt_imag_ohm"])
    params = noise.NoiseParameters(
        fmin=10 ** (values["fmin_db"] / 10),
        yopt=1 / zopt,
        rn=values["rn_ohm"],
        z0=values["z0_ohm"],
    )
    return values["freq_hz"], params
