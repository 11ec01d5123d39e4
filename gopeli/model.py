import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from gopeli import harmonics, headroom

# gain network and full scale
R_IN = 1000.0
R_SOURCE = 50.0
R_FEEDBACK = 2000.0
BETA = (R_IN + R_SOURCE) / (R_IN + R_SOURCE + R_FEEDBACK)
SOURCE_GAIN = R_FEEDBACK / (R_IN + R_SOURCE)
FULL_SCALE_PEAK = 1.0
FULL_SCALE_RMS = FULL_SCALE_PEAK / math.sqrt(2.0)

# the band of every noise figure
BAND = (1e3, 1e6)

# The input pair's third-order constant is 32 in strong inversion and 12 in weak inversion. Its fit over
# the transistor runs of make model-compare lands on 32 (doc/model_compare.rst).
PAIR_CONSTANT = 32.0

# frequencies at which the model reports THD
THD_FREQUENCIES = (20e3, 200e3, 1e6)

# the short transient that calibrates the output stage's HD3 and the HD2
REFERENCE_FREQUENCY = 100e3
REFERENCE_PERIODS = 4

# common modes of the source over which the worst dynamic range is taken
SOURCE_COMMON_MODES = (1.0, 1.5, 1.8)

# band edges may sit this far inside the sweep's end points, which ngspice prints to 10 digits
EDGE_TOLERANCE = 1e-6


class ModelError(ValueError):
    pass


# noise density


def check_band(frequency, band):
    low, high = float(band[0]), float(band[1])
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0.0:
        raise ModelError(f"band {low:g} to {high:g} Hz: edges must be positive and finite")
    if high <= low:
        raise ModelError(f"band {low:g} to {high:g} Hz is reversed or empty")
    if low < frequency[0] * (1.0 - EDGE_TOLERANCE) or high > frequency[-1] * (1.0 + EDGE_TOLERANCE):
        raise ModelError(
            f"band {low:g} to {high:g} Hz lies outside the data, which spans "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    return low, high


def check_density(frequency, density):
    frequency = np.asarray(frequency, dtype=float).ravel()
    density = np.asarray(density, dtype=float).ravel()
    if frequency.shape != density.shape:
        raise ModelError(f"frequency and density differ in length ({frequency.size} vs {density.size})")
    if frequency.size < 2:
        raise ModelError(f"need at least 2 frequency points, got {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("frequency or density holds a non-finite value")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ModelError("frequencies must be positive and strictly increasing")
    if np.any(density < 0.0):
        raise ModelError("a noise density is negative")
    return frequency, density


def integrate_density(frequency, density, band):
    """rms of a tabulated density (V/rtHz) over band, each segment taken as a power law"""
    frequency, density = check_density(frequency, density)
    low, high = check_band(frequency, band)

    # clip the table to the band
    power = density**2
    log_f = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    edges_f = np.array([low, high])
    edges_p = np.exp(np.interp(np.log(edges_f), log_f, np.log(np.maximum(power, 1e-300))))
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([edges_p[0]], power[inside], [edges_p[1]]))

    # exact integral of p = p0 (f/f0)^a over each segment
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p0 <= 0.0 or p1 <= 0.0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        a = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(a + 1.0) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (a + 1.0) * ((f1 / f0) ** (a + 1.0) - 1.0)
    return math.sqrt(total)


@dataclass(frozen=True)
class NoiseFit:
    flicker: float
    white: float
    band: tuple

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return np.sqrt(self.flicker**2 / frequency + self.white**2)

    def corner_hz(self):
        return self.flicker**2 / self.white**2 if self.white > 0.0 else math.inf


def fit_noise(frequency, density, band=BAND):
    """least squares of density^2 = k^2/f + Vw^2 over band, each point weighted by its own level"""
    frequency, density = check_density(frequency, density)
    low, high = check_band(frequency, band)
    inside = (frequency >= low * (1.0 - EDGE_TOLERANCE)) & (frequency <= high * (1.0 + EDGE_TOLERANCE))
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"only {np.count_nonzero(inside)} points between {low:g} and {high:g} Hz, need 3")
    f = frequency[inside]
    power = density[inside] ** 2
    if np.any(power <= 0.0):
        raise ModelError("a noise density inside the band is zero")

    # relative residuals, so the white floor counts as much as the flicker end
    design = np.column_stack((1.0 / f, np.ones_like(f))) / power[:, None]
    coefficients, _ = nnls(design, np.ones_like(f))
    return NoiseFit(flicker=math.sqrt(coefficients[0]), white=math.sqrt(coefficients[1]), band=(low, high))


def integrate_fit(fit, band=None):
    low, high = fit.band if band is None else (float(band[0]), float(band[1]))
    if not (0.0 < low < high):
        raise ModelError(f"band {low:g} to {high:g} Hz is reversed or empty")
    return math.sqrt(fit.flicker**2 * math.log(high / low) + fit.white**2 * (high - low))


def dynamic_range_db(source_noise_rms, gain=SOURCE_GAIN):
    """full-scale output over the output noise, the latter being the source-referred noise times the gain"""
    if not source_noise_rms > 0.0:
        raise ModelError(f"integrated noise must be positive, got {source_noise_rms!r}")
    return 20.0 * math.log10(FULL_SCALE_RMS / (gain * source_noise_rms))


def read_density(path):
    try:
        columns = harmonics.read_wrdata(path, ["frequency", "inoise_spectrum"])
    except harmonics.HarmonicsError as error:
        raise ModelError(str(error)) from None
    return check_density(columns["frequency"], columns["inoise_spectrum"])


# distortion


@dataclass(frozen=True)
class LoopGain:
    frequency: np.ndarray
    magnitude: np.ndarray

    def at(self, f):
        if not self.frequency[0] <= f <= self.frequency[-1]:
            raise ModelError(f"{f:g} Hz lies outside the loop gain data")
        return float(np.exp(np.interp(math.log(f), np.log(self.frequency), np.log(self.magnitude))))

    def gbw(self, f=1e6):
        return self.at(f) * f / BETA


@dataclass(frozen=True)
class Distortion:
    loop: LoopGain
    veff: float
    reference_frequency: float
    reference_amplitude: float
    hd2_reference: float
    hd3_reference: float
    pair_constant: float = PAIR_CONSTANT

    def pair_hd3(self, f, amplitude):
        # error voltage at the pair, its third harmonic, then suppressed by the loop
        t = self.loop.at(f)
        vid = amplitude * BETA / t
        return (vid / self.veff) ** 2 / self.pair_constant / t

    def output_hd3_reference(self):
        return max(self.hd3_reference - self.pair_hd3(self.reference_frequency, self.reference_amplitude), 0.0)

    def terms(self, f, amplitude=FULL_SCALE_PEAK):
        suppression = self.loop.at(self.reference_frequency) / self.loop.at(f)
        ratio = amplitude / self.reference_amplitude
        hd2 = self.hd2_reference * ratio * suppression
        output_hd3 = self.output_hd3_reference() * ratio**2 * suppression
        pair_hd3 = self.pair_hd3(f, amplitude)
        return hd2, output_hd3, pair_hd3

    def thd(self, f, amplitude=FULL_SCALE_PEAK):
        hd2, output_hd3, pair_hd3 = self.terms(f, amplitude)
        return math.sqrt(hd2**2 + (output_hd3 + pair_hd3) ** 2)


def dbc(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0.0 else harmonics.FLOOR_DBC


def read_loop(path):
    try:
        columns = harmonics.read_wrdata(path, ["frequency", "tdm_mag"])
    except harmonics.HarmonicsError as error:
        raise ModelError(str(error)) from None
    frequency, magnitude = check_density(columns["frequency"], columns["tdm_mag"])
    if np.any(magnitude <= 0.0):
        raise ModelError(f"{path}: a loop gain magnitude is zero")
    return LoopGain(frequency, magnitude)


# simulation through the sign-off header and netlist

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

TOP = """.include {netlist}
.include {root}/spice/gopeli.spice
.param vicm={vicm} vsig={vsig}
VDD avdd 0 {{vdd}}
VOC vocm 0 {{vocm}}
IREF avdd iref {{iref}}
VPD pd 0 0
RL outp outn 10k
CLP outp 0 10p
CLN outn 0 10p
"""

OPERATING_CHECK = """op
let cm_error = abs((v(outp) + v(outn))/2 - v(vocm))*1000
if cm_error > 100
  echo "operating point off: output common mode $&cm_error mV from vocm"
  quit 1
end
"""

NOISE_DECK = """gopeli model noise
.include {header}
{top}
VCM sn 0 {{vicm}}
VD sp sn dc 0 ac 1
RSP sp inp 50
RSN sn inn 50
xdut inp inn outp outn vocm iref pd avdd 0 gopeli
.control
set num_threads=1
{check}
noise v(outp,outn) vd dec 20 {low} {high}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {data} inoise_spectrum onoise_spectrum
let gain = onoise_spectrum[0]/inoise_spectrum[0]
echo "model_gain = $&gain"
setplot noise2
echo "model_spice_inoise = $&inoise_total"
.endc
.end
"""

LOOP_DECK = """gopeli model loop
.include {header}
.include {netlist}
VDD avdd 0 {{vdd}}
VOC vocm 0 {{vocm}}
IREF avdd iref {{iref}}
VPD pd 0 0
VSP sp 0 {{vocm}}
VSN sn 0 {{vocm}}
RSP sp inp 50
RSN sn inn 50
xcore vip vin vop von outp outn vocm vbp vbps vbpc vbn vbnc pd pdb avdd 0 gopeli_core
xbias iref pd pdb vbp vbps vbpc vbn vbnc avdd 0 gopeli_bias
xgain inp inn vip vin outp outn 0 gopeli_gain
VPP outp vop dc 0 ac 0
VPN outn von dc 0 ac 0
IPP 0 outp dc 0 ac 0
IPN 0 outn dc 0 ac 0
RL outp outn 10k
CLP outp 0 10p
CLN outn 0 10p
.control
set num_threads=1
{check}
save v(vop) v(von) v(outp) v(outn) i(vpp) i(vpn)
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 20 1k 100meg
let tv = -(v(vop) - v(von))/(v(outp) - v(outn))
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 20 1k 100meg
let id = -(i(vpp) - i(vpn))/2
let ti = -id/(id + 1)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_mag = mag(tdm)
set wr_singlescale
set wr_vecnames
wrdata {data} tdm_mag
.endc
.end
"""

DISTORTION_DECK = """gopeli model distortion
.include {header}
{top}
VSP sp 0 sin({{vicm}} {{vsig}} {frequency})
VSN sn 0 sin({{vicm}} {{-vsig}} {frequency})
RSP sp inp 50
RSN sn inn 50
xdut inp inn outp outn vocm iref pd avdd 0 gopeli
.option reltol=1e-4
.control
set num_threads=1
{check}
{pair}
save v(outp) v(outn)
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
linearize v(outp) v(outn)
wrdata {data} v(outp) v(outn)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model through signoff")
    return value


def write_spiceinit(folder):
    root = environment("PDK_ROOT")
    osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise ModelError(f"{osdi / name}: no such file")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line:
            raise ModelError(f"{name}: {line.strip()}")
    return log


def echoed(log, name, deck):
    hits = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(hits) != 1:
        raise ModelError(f"{deck}: {name} printed {len(hits)} times")
    try:
        value = float(hits[0])
    except ValueError:
        raise ModelError(f"{deck}: {name} = {hits[0]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{deck}: {name} = {hits[0]} is not a number")
    return value


def read_netlist(path):
    return headroom.read_netlists([path])


def pair_devices(subcircuits, cell="gopeli_core", gate="vip"):
    """osdi paths of the MOS devices whose gate is the core's input, through the hierarchy"""
    ports = subcircuits.get(cell, ((), ()))[0]
    if not ports:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    try:
        found = headroom.mos_devices(subcircuits, cell, "xdut.xcore", ports)
    except headroom.HeadroomError as error:
        raise ModelError(str(error)) from None
    paths = [f"n.{path}.n{model}" for path, _, device_gate, _, model in found if device_gate == gate]
    if not paths:
        raise ModelError(f"no MOS device of {cell} has its gate on {gate}")
    return paths


def pair_probe(devices):
    terms = " + ".join(f"abs(@{d}[ids])" for d in devices)
    gains = " + ".join(f"@{d}[gm]" for d in devices)
    return (f"let pair_current = {terms}\n"
            f"let pair_gm = {gains}\n"
            'echo "model_pair_current = $&pair_current"\n'
            'echo "model_pair_gm = $&pair_gm"\n')


@dataclass
class CornerResult:
    dr_db: dict
    noise_error_pct: dict
    fits: dict
    model_noise: dict
    spice_noise: dict
    gain: float
    distortion: Distortion
    offset_mv: float

    def worst_dr(self):
        return min(self.dr_db.values())


def top_level(netlist, root, vicm, amplitude=FULL_SCALE_PEAK):
    # antiphase source amplitude per side for a differential output peak
    return TOP.format(netlist=Path(netlist).resolve(), root=root, vicm=vicm,
                      vsig=f"{amplitude / SOURCE_GAIN / 2.0:.6g}")


def simulate_corner(folder, netlist, header, root, vocm, band=BAND):
    write_spiceinit(folder)
    netlist = Path(netlist).resolve()
    check = OPERATING_CHECK

    # noise at each source common mode
    fits, dr, error, model_noise, spice_noise = {}, {}, {}, {}, {}
    gain = None
    for vicm in SOURCE_COMMON_MODES:
        tag = f"{vicm:.1f}".replace(".", "v")
        data = f"noise_{tag}.txt"
        log = run_deck(folder, f"noise_{tag}", NOISE_DECK.format(
            header=header, top=top_level(netlist, root, vicm), check=check, low=band[0], high=band[1], data=data))
        frequency, density = read_density(folder / data)
        fit = fit_noise(frequency, density, band)
        model_rms = integrate_fit(fit, band)
        spice_rms = echoed(log, "model_spice_inoise", f"noise_{tag}")
        corner_gain = echoed(log, "model_gain", f"noise_{tag}")
        if vicm == vocm or gain is None:
            gain = corner_gain
        fits[vicm] = fit
        model_noise[vicm] = model_rms
        spice_noise[vicm] = spice_rms
        dr[vicm] = dynamic_range_db(model_rms, corner_gain)
        error[vicm] = abs(model_rms - spice_rms) / spice_rms * 100.0

    fit_lines = ["vicm_v,flicker_v,white_v,model_uv,spice_uv,dr_db"]
    for vicm, fit in fits.items():
        fit_lines.append(f"{vicm:.2f},{fit.flicker:.6e},{fit.white:.6e},{model_noise[vicm] * 1e6:.5f},"
                         f"{spice_noise[vicm] * 1e6:.5f},{dr[vicm]:.3f}")
    (folder / "fit.csv").write_text("\n".join(fit_lines) + "\n")

    # loop gain
    run_deck(folder, "loop", LOOP_DECK.format(header=header, netlist=netlist, check=check, data="loop.txt"))
    loop = read_loop(folder / "loop.txt")

    # operating point of the pair, offset and the reference transient
    devices = pair_devices(read_netlist(netlist))
    offset_probe = ("let offset_mv = (v(outp) - v(outn))/" + f"{SOURCE_GAIN:.6f}" + "*1000\n"
                    'echo "model_offset_mv = $&offset_mv"\n')
    measured, log = transient(folder, "distortion", header, top_level(netlist, root, vocm), REFERENCE_FREQUENCY,
                              pair_probe(devices) + offset_probe)
    current = echoed(log, "model_pair_current", "distortion")
    gm = echoed(log, "model_pair_gm", "distortion")
    offset_mv = echoed(log, "model_offset_mv", "distortion")
    distortion = Distortion(
        loop=loop,
        veff=2.0 * current / gm,
        reference_frequency=REFERENCE_FREQUENCY,
        reference_amplitude=measured.fund_peak,
        hd2_reference=10 ** (measured.hd2_dbc / 20.0),
        hd3_reference=10 ** (measured.hd3_dbc / 20.0),
    )
    return CornerResult(dr, error, fits, model_noise, spice_noise, gain, distortion, offset_mv)


def transient(folder, name, header, top, frequency, probes="", settle_periods=2,
              periods=REFERENCE_PERIODS, points=500):
    period = 1.0 / frequency
    step = period / points
    stop = period * (periods + settle_periods)
    data = f"{name}.txt"
    log = run_deck(folder, name, DISTORTION_DECK.format(
        header=header, top=top, frequency=f"{frequency:.6g}", check=OPERATING_CHECK, pair=probes,
        step=f"{step:.6g}", stop=f"{stop:.6g}", data=data))
    try:
        return harmonics.measure_file(folder / data, frequency, periods), log
    except harmonics.HarmonicsError as error:
        raise ModelError(str(error)) from None


def report(result, band=BAND):
    lines = [f"band {band[0]:g} to {band[1]:g} Hz for every noise figure"]
    for vicm, fit in result.fits.items():
        tag = f"{vicm:.1f}".replace(".", "v")
        lines.append(f"fit at vicm {vicm:.1f} V: k = {fit.flicker:.4g} V, Vw = {fit.white * 1e9:.4g} nV/rtHz, "
                     f"corner {fit.corner_hz():.4g} Hz, ngspice {result.spice_noise[vicm] * 1e6:.5g} uV, "
                     f"model {result.model_noise[vicm] * 1e6:.5g} uV")
        lines.append(f"dr_{tag}_db = {result.dr_db[vicm]:.3f}")
    distortion = result.distortion
    lines += [
        f"dr_db = {result.worst_dr():.3f}",
        f"noise_error_pct = {max(result.noise_error_pct.values()):.3f}",
        f"white_nv = {result.fits[1.5].white * 1e9:.4f}" if 1.5 in result.fits else "",
        f"gain = {result.gain:.5f}",
        f"gbw_mhz = {distortion.loop.gbw() / 1e6:.3f}",
        f"veff_mv = {distortion.veff * 1e3:.2f}",
        f"offset_mv = {abs(result.offset_mv):.4f}",
        f"hd2_ref_dbc = {dbc(distortion.hd2_reference):.2f}",
        f"hd3_ref_dbc = {dbc(distortion.hd3_reference):.2f}",
    ]
    for f in THD_FREQUENCIES:
        lines.append(f"thd_model_{label(f)}_dbc = {dbc(distortion.thd(f)):.2f}")
    return "\n".join(line for line in lines if line)


def label(f):
    return f"{f / 1e6:g}m" if f >= 1e6 else f"{f / 1e3:g}k"


def simulate_signoff_corner():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    header = environment("SIGNOFF_HEADER")
    vocm = float(environment("SIGNOFF_VOCM"))
    root = Path.cwd().resolve()
    return folder, netlist, header, root, vocm, simulate_corner(folder, netlist, header, root, vocm)


def bench(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.model bench")
    parser.parse_args(argv)
    result = simulate_signoff_corner()[-1]
    print(report(result))
    return 0


def integrate(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.model integrate",
                                     description="rms of an ngspice noise wrdata file over a band, "
                                     "from the table and from the k^2/f + Vw^2 fit")
    parser.add_argument("file")
    parser.add_argument("--band", nargs=2, type=float, default=BAND, metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    frequency, density = read_density(args.file)
    fit = fit_noise(frequency, density, args.band)
    print(f"table_uv = {integrate_density(frequency, density, args.band) * 1e6:.5f}")
    print(f"fit_uv = {integrate_fit(fit) * 1e6:.5f}")
    print(f"flicker_k = {fit.flicker:.5g}")
    print(f"white_nv = {fit.white * 1e9:.5f}")
    return 0


# transistor points of make model-compare: frequency, share of full scale
COMPARE_POINTS = ((200e3, 1.0), (1e6, 1.0), (1e6, 0.5), (1e6, 0.25), (200e3, 0.5), (20e3, 1.0))
COMPARE_FIELDS = ("corner", "frequency_hz", "amplitude_v", "tran_thd_dbc", "tran_hd2_dbc", "tran_hd3_dbc",
                  "model_thd_dbc", "model_hd2_dbc", "model_output_hd3_dbc", "model_pair_hd3_dbc")


def compare(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.model compare")
    parser.parse_args(argv)
    corner = environment("SIGNOFF_CORNER")
    folder, netlist, header, root, vocm, result = simulate_signoff_corner()
    print(report(result))

    rows = []
    for frequency, share in COMPARE_POINTS:
        amplitude = share * FULL_SCALE_PEAK
        name = f"tran_{label(frequency)}_{round(share * 100)}"
        points = 1000 if frequency < 100e3 else 500
        measured, _ = transient(folder, name, header, top_level(netlist, root, vocm, amplitude), frequency,
                                points=points)
        hd2, output_hd3, pair_hd3 = result.distortion.terms(frequency, measured.fund_peak)
        model = result.distortion.thd(frequency, measured.fund_peak)
        rows.append((corner, f"{frequency:g}", f"{measured.fund_peak:.5f}", f"{measured.thd_dbc:.2f}",
                     f"{measured.hd2_dbc:.2f}", f"{measured.hd3_dbc:.2f}", f"{dbc(model):.2f}",
                     f"{dbc(hd2):.2f}", f"{dbc(output_hd3):.2f}", f"{dbc(pair_hd3):.2f}"))
        if share == 1.0:
            tag = label(frequency)
            print(f"tran_thd_{tag}_dbc = {measured.thd_dbc:.2f}")
            print(f"error_{tag}_db = {dbc(model) - measured.thd_dbc:.2f}")
    lines = [",".join(COMPARE_FIELDS)] + [",".join(row) for row in rows]
    (folder / "compare.csv").write_text("\n".join(lines) + "\n")

    # model curves for the datasheet
    curves = ["kind,frequency_hz,amplitude_v,thd_dbc"]
    for frequency in np.logspace(math.log10(THD_FREQUENCIES[0]), math.log10(THD_FREQUENCIES[-1]), 41):
        curves.append(f"frequency,{frequency:.6g},{FULL_SCALE_PEAK:g},{dbc(result.distortion.thd(frequency)):.3f}")
    for frequency in THD_FREQUENCIES:
        for amplitude in np.linspace(0.1, 1.0, 19):
            thd = dbc(result.distortion.thd(frequency, amplitude))
            curves.append(f"amplitude,{frequency:.6g},{amplitude:.4g},{thd:.3f}")
    (folder / "curves.csv").write_text("\n".join(curves) + "\n")
    return 0


def read_table(path, fields, labels=1):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split(",") != list(fields):
        raise ModelError(f"{path}: header is not {','.join(fields)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = line.split(",")
        if len(values) != len(fields):
            raise ModelError(f"{path}: line {number} has {len(values)} fields, not {len(fields)}")
        row = dict(zip(fields, values))
        for name in fields[labels:]:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ModelError(f"{path}: line {number}: {name} = {row[name]} is not a number") from None
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


RECORD_HEAD = """Model against transistors
=========================

The error and noise model (gopeli/model.py) is compared with transistor transients of the whole
driver, extracted core with the bias and gain cells as schematics, by ``make model-compare``. It runs
``signoff sim compare/gopeli_compare.toml compare`` at tt and ss_hot, and this page is written from
the runs' compare.csv files by ``python3 -m gopeli.model record``. Each transistor point is a
transient at the stated frequency and amplitude, with the FFT over its last 4 periods. The model
takes its output-stage HD3 and its HD2 from one 100 kHz transient at full scale of the same corner,
and scales them with amplitude and with the loop gain of the same run. The error is the model's THD
less the transistors' THD, so a positive error is a pessimistic model.

"""


def record(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.model record")
    parser.add_argument("folders", nargs="+", help="run folders of the compare bench")
    args = parser.parse_args(argv)
    rows = []
    for folder in args.folders:
        rows += read_table(Path(folder) / "compare.csv", COMPARE_FIELDS)
    header = ("Corner", "Frequency", "Amplitude (V peak)", "Transistors (dBc)", "HD2 / HD3 (dBc)",
              "Model (dBc)", "Error (dB)")
    table = []
    for row in rows:
        table.append((row["corner"], label(row["frequency_hz"]).replace("k", " kHz").replace("m", " MHz"),
                      f"{row['amplitude_v']:.3f}", f"{row['tran_thd_dbc']:.1f}",
                      f"{row['tran_hd2_dbc']:.0f} / {row['tran_hd3_dbc']:.1f}", f"{row['model_thd_dbc']:.1f}",
                      f"{row['model_thd_dbc'] - row['tran_thd_dbc']:+.1f}"))
    widths = [max(len(header[i]), *(len(r[i]) for r in table)) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(r, widths)) for r in table]
    lines.append(rule)
    lines = [line.rstrip() for line in lines]

    # pair constant against the runs, within its physical bounds
    constant, error = fit_pair_constant(rows)
    folders = ", ".join(str(Path(f)) for f in args.folders)
    fit_text = (f"\n\nFitted over every point above, the input pair's constant c that gives the least rms error "
                f"within its bounds of 12 (weak inversion) and 32 (strong inversion) is {constant:.1f}, with an "
                f"rms error of {error:.2f} dB. The model uses c = {PAIR_CONSTANT:g}.")
    print(RECORD_HEAD + "\n".join(lines) + fit_text + f"\n\nRuns: {folders}.")
    return 0


def fit_pair_constant(rows, bounds=(12.0, 32.0)):
    """rms error in dB of the model's thd against the runs, for the pair constant on a grid"""
    best = None
    for constant in np.linspace(bounds[0], bounds[1], 201):
        squares = []
        for row in rows:
            hd2 = 10 ** (row["model_hd2_dbc"] / 20.0)
            output_hd3 = 10 ** (row["model_output_hd3_dbc"] / 20.0)
            pair_hd3 = 10 ** (row["model_pair_hd3_dbc"] / 20.0) * PAIR_CONSTANT / constant
            thd = dbc(math.sqrt(hd2**2 + (output_hd3 + pair_hd3) ** 2))
            squares.append((thd - row["tran_thd_dbc"]) ** 2)
        error = math.sqrt(sum(squares) / len(squares))
        if best is None or error < best[1] - 1e-12:
            best = (float(constant), error)
    return best


COMMANDS = {"bench": bench, "integrate": integrate, "compare": compare, "record": record}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python3 -m gopeli.model {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    try:
        return COMMANDS[argv[0]](argv[1:])
    except ModelError as error:
        print(f"gopeli.model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
