#!/usr/bin/env python3
"""noise: in-band input-referred noise, an estimate"""
import math
import os
import re
import subprocess
import sys

K_BOLTZMANN = 1.380649e-23
OSR = 128
BAND = (0.5, 500.0)
F_TOP = 1e9          # upper end of the sampled-noise integral (the sweep runs to 2 F_TOP)
MIM_CA = 2e-15       # F/um2, nominal cap_mim_m3_1 (doc/interfaces.md)
MIM_DW = 0.15        # um, nominal edge growth


class NoiseBenchError(Exception):
    """Any input or simulator output that the estimate cannot be built from."""


# ---------------------------------------------------------------- netlist reading
def _subckt_body(text, name):
    """Lines of subckt `name` (continuations joined), or raise."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    body, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == '.subckt' and len(words) > 1 and words[1].lower() == name.lower():
            if found:
                raise NoiseBenchError(f'subckt {name} is defined twice')
            inside, found = True, True
            continue
        if inside and key == '.ends':
            inside = False
            continue
        if inside:
            body.append(line)
    if not found:
        raise NoiseBenchError(f'subckt {name} not found in the netlist')
    if inside:
        raise NoiseBenchError(f'subckt {name} has no .ends')
    return body


def read_caps(text, subckt, top, bottom):
    """[(instance, w, l, mult)] of the cap_mim_m3_1 instances in subckt with their top
    plate on net top and their bottom plate on net bottom.  Nets, not instance names,
    select them, so the schematic and an extracted netlist read alike.

    Raises NoiseBenchError when the subckt or the instances are missing, or a w or l
    is not a plain positive number."""
    caps = []
    for line in _subckt_body(text, subckt):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith('X'):
            continue
        if not any(w.lower() == 'sky130_fd_pr__cap_mim_m3_1' for w in words):
            continue
        if (words[1].lower(), words[2].lower()) != (top.lower(), bottom.lower()):
            continue
        inst = words[0]
        params = {}
        for w in words[1:]:
            if '=' in w:
                k, v = w.split('=', 1)
                params[k.lower()] = v
        try:
            wv, lv = float(params['w']), float(params['l'])
            mult = float(params.get('mult', params.get('m', '1')))
        except (KeyError, ValueError) as exc:
            raise NoiseBenchError(f'{subckt}.{inst}: unreadable w/l ({line.strip()})') from exc
        if not (wv > 0 and lv > 0 and mult > 0):
            raise NoiseBenchError(f'{subckt}.{inst}: non-positive size ({line.strip()})')
        caps.append((inst, wv, lv, mult))
    if not caps:
        raise NoiseBenchError(f'no cap_mim_m3_1 from {top} to {bottom} in subckt {subckt}')
    return caps


def mim_cap(w, l, ca=MIM_CA, dw=MIM_DW):
    """Nominal cap_mim_m3_1 capacitance in F for w, l in um."""
    return ca * (w + dw) * (l + dw)


def nominal_total(caps):
    return sum(mim_cap(w, l) * m for _, w, l, m in caps)


# ---------------------------------------------------------------- noise arithmetic
def ktc_noise_v2(cs, cdac, temp_c, osr=OSR):
    """In-band kT/C noise power (V^2) at the modulator input: 4kT(Cs+Cdac)/(Cs^2 OSR)."""
    if not (cs > 0 and cdac >= 0 and osr > 0):
        raise NoiseBenchError(f'bad kT/C inputs cs={cs} cdac={cdac} osr={osr}')
    t = temp_c + 273.15
    if t <= 0:
        raise NoiseBenchError(f'bad temperature {temp_c} C')
    return 4 * K_BOLTZMANN * t * (cs + cdac) / (cs * cs * osr)


def integrate_density(freq, density, f1, f2):
    """Integral of density^2 over [f1, f2] (density in V/sqrt(Hz)), in V^2.

    Power-law (log-log) interpolation between points, so a 1/f or white spectrum on a
    logarithmic grid integrates exactly.  The data must cover [f1, f2]."""
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseBenchError('noise spectrum too short or ragged')
    pts = []
    for f, d in zip(freq, density):
        if not (math.isfinite(f) and math.isfinite(d)) or f <= 0 or d < 0:
            raise NoiseBenchError(f'bad noise point f={f} density={d}')
        pts.append((f, d * d))
    for (fa, _), (fb, _) in zip(pts, pts[1:]):
        if fb <= fa:
            raise NoiseBenchError('noise spectrum frequencies not increasing')
    if not (f1 < f2):
        raise NoiseBenchError(f'empty band {f1}..{f2}')
    if pts[0][0] > f1 * (1 + 1e-9) or pts[-1][0] < f2 * (1 - 1e-9):
        raise NoiseBenchError(f'spectrum {pts[0][0]}..{pts[-1][0]} Hz does not cover {f1}..{f2} Hz')

    def seg(fa, sa, fb, sb, lo, hi):
        # integral over [lo, hi] within [fa, fb] of s(f) = sa (f/fa)^k
        if sa <= 0 or sb <= 0:
            # a zero end: fall back to linear interpolation
            def s_at(f):
                return sa + (sb - sa) * (f - fa) / (fb - fa)
            return 0.5 * (s_at(lo) + s_at(hi)) * (hi - lo)
        k = math.log(sb / sa) / math.log(fb / fa)
        if abs(k + 1) < 1e-9:
            return sa * fa * math.log(hi / lo)
        return sa * fa / (k + 1) * ((hi / fa) ** (k + 1) - (lo / fa) ** (k + 1))

    total = 0.0
    for (fa, sa), (fb, sb) in zip(pts, pts[1:]):
        lo, hi = max(fa, f1), min(fb, f2)
        if hi > lo:
            total += seg(fa, sa, fb, sb, lo, hi)
    return total


def sampled_v2(p_sum, noise_gain, osr=OSR):
    """In-band share of a wideband noise power sampled once a cycle, at the input."""
    if p_sum < 0 or noise_gain <= 0 or osr <= 0:
        raise NoiseBenchError('bad sampled-noise inputs')
    return noise_gain * noise_gain * p_sum / osr


def combine_uv(parts_v2):
    return math.sqrt(sum(parts_v2)) * 1e6


# ---------------------------------------------------------------- simulator output
def parse_spectrum(text):
    """(freq, inoise, onoise) from ngspice wrdata of inoise_spectrum onoise_spectrum."""
    freq, inn, onn = [], [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        cols = line.split()
        if len(cols) != 4:
            raise NoiseBenchError(f'unexpected spectrum line: {line!r}')
        try:
            f1, vi, f2, vo = (float(c) for c in cols)
        except ValueError as exc:
            raise NoiseBenchError(f'unparsed spectrum line: {line!r}') from exc
        if f1 != f2:
            raise NoiseBenchError(f'frequency columns disagree: {line!r}')
        freq.append(f1)
        inn.append(vi)
        onn.append(vo)
    if len(freq) < 10:
        raise NoiseBenchError('noise spectrum missing or too short')
    return freq, inn, onn


def parse_value(text, name):
    """The number printed by ngspice as `name = number` (exactly once)."""
    found = re.findall(r'^\s*' + re.escape(name) + r'\s*=\s*(\S+)\s*$', text, re.M)
    if len(found) != 1:
        raise NoiseBenchError(f'{name} not printed once by ngspice')
    try:
        v = float(found[0])
    except ValueError as exc:
        raise NoiseBenchError(f'{name} unparsed: {found[0]}') from exc
    if not math.isfinite(v):
        raise NoiseBenchError(f'{name} is not finite')
    return v


# ---------------------------------------------------------------- the deck
def cap_lines(prefix, caps, top, bottom):
    return '\n'.join(
        f'XC{prefix}{i} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}'
        + ('' if m == 1 else f' mult={m:g}')
        for i, (_, w, l, m) in enumerate(caps, 1))


def build_deck(header, netlist, cs, cdac, cint, cmfb, spectrum_file):
    return f"""Fanrise noise estimate: OTA1 in int1's p2 configuration
.include {header}
.include {netlist}
* OTA1 with fr_bias; the other clients of fr_bias as PMOS diodes (bench)
VDD vdd 0 {{vdd}}
VCMB vcmb 0 {{vcm}}
IIB vdd ib {{ibias}}
XB ib vcmi nb1 nb2 nbt nbc vdd 0 fr_bias
XD2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDT nbt nbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC nbc nbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XO gp gn op on cm fp fn vb nb1 vdd 0 fr_ota1
* trim at mid-code: 64 units into each fold node, equal (bench, noiseless)
ITP vdd fp 0.381u
ITN vdd fn 0.381u
* bench DC servos through noiseless 1e15 H chokes: output common mode on cmfb, summing
* nodes at vcmi -+ (outp - outn)/2; open at every analysed frequency (>= 0.5 Hz)
BCM cmx 0 v = v(vb) + 30*((v(op)+v(on))/2 - v(vcmb))
LCM cmx cm 1e15
BDN dcn 0 v = v(vcmi) + 0.5*(v(op)-v(on))
BDP dcp 0 v = v(vcmi) - 0.5*(v(op)-v(on))
LSN dcn sp 1e15
LSP dcp sn 1e15
* noise input: in series with the inn gate (sp is the summing node closed to outp)
VNZ gn sp dc 0 ac 1
VZP gp sn 0
* p2 network: Cint1 feedback, Cs + Cdac from the summing node to the (AC-grounded)
* bottom-plate side, CMFB capacitors to cmfb; units as read from the netlist
{cap_lines('IP', cint, 'sp', 'op')}
{cap_lines('IN', cint, 'sn', 'on')}
{cap_lines('SP', cs, 'sp', 'vcmb')}
{cap_lines('SN', cs, 'sn', 'vcmb')}
{cap_lines('DP', cdac, 'sp', 'vcmb')}
{cap_lines('DN', cdac, 'sn', 'vcmb')}
{cap_lines('CP', cmfb, 'cm', 'op') if cmfb else '* no CMFB capacitors in the netlist'}
{cap_lines('CN', cmfb, 'cm', 'on') if cmfb else ''}
* capacitance probes: copies of one side's Cs and Cdac units, 1 A AC in, held at DC
* by a choke
{cap_lines('QS', cs, 'qcs', '0')}
{cap_lines('QD', cdac, 'qcd', '0')}
IQS 0 qcs dc 0 ac 1
IQD 0 qcd dc 0 ac 1
LQS qcs 0 1e15
LQD qcd 0 1e15
.control
set num_threads=1
op
ac lin 1 1e6 1e6
let cs_sim = 1/(2*pi*1e6*mag(v(qcs)))
let cdac_sim = 1/(2*pi*1e6*mag(v(qcd)))
print cs_sim cdac_sim
noise v(sp,sn) vnz dec 20 {BAND[0]} {2 * F_TOP:g}
setplot noise1
wrdata {spectrum_file} inoise_spectrum onoise_spectrum
.endc
.end
"""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise NoiseBenchError(f'{name} is not set')
    return v


def main():
    header, netlist, workdir = env('SIGNOFF_HEADER'), env('SIGNOFF_NETLIST'), env('SIGNOFF_DIR')
    temp_c = float(env('SIGNOFF_TEMP'))
    for name in ('SIGNOFF_VDD', 'SIGNOFF_VCM', 'SIGNOFF_IBIAS'):
        env(name)  # the header sets the deck's {vdd} {vcm} {ibias}; they must be there
    try:
        text = open(netlist).read()
    except OSError as exc:
        raise NoiseBenchError(f'cannot read {netlist}: {exc}') from exc
    for cell in ('fr_ota1', 'fr_bias'):
        _subckt_body(text, cell)
    cs = read_caps(text, 'fr_int1', 'tpp', 'bp')
    cint = read_caps(text, 'fr_int1', 'sump', 'outp')
    cdac = read_caps(text, 'fr_dac', 'tpp', 'bp')
    try:
        cmfb = read_caps(text, 'fr_int1', 'cmfb', 'outp') + read_caps(text, 'fr_int1', 'rcp', 'rop')
    except NoiseBenchError:
        cmfb = []

    os.makedirs(workdir, exist_ok=True)
    spectrum = os.path.join(workdir, 'noise_spectrum.txt')
    if os.path.exists(spectrum):
        os.remove(spectrum)
    deck = os.path.join(workdir, 'noise.sp')
    with open(deck, 'w') as f:
        f.write(build_deck(header, netlist, cs, cdac, cint, cmfb, spectrum))
    with open(os.path.join(workdir, '.spiceinit'), 'w') as f:
        f.write('set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n')
    run = subprocess.run(['ngspice', '-b', deck], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, 'noise_ngspice.log'), 'w') as f:
        f.write(log)
    if run.returncode != 0:
        raise NoiseBenchError(f'ngspice exited {run.returncode}')
    bad = [l for l in log.splitlines() if re.search(r'\berror\b|fatal|singular|timestep too small', l, re.I)]
    if bad:
        raise NoiseBenchError('ngspice: ' + bad[0].strip())
    cs_sim = parse_value(log, 'cs_sim')
    cdac_sim = parse_value(log, 'cdac_sim')
    try:
        freq, inoise, onoise = parse_spectrum(open(spectrum).read())
    except OSError as exc:
        raise NoiseBenchError(f'no noise spectrum written: {exc}') from exc

    gain = (cs_sim + cdac_sim) / cs_sim
    ota_inband_v2 = integrate_density(freq, inoise, *BAND)
    p_sum = integrate_density(freq, onoise, BAND[1], F_TOP)
    parts = {
        'ktc': ktc_noise_v2(cs_sim, cdac_sim, temp_c),
        'ota_lowfreq': gain * gain * ota_inband_v2,
        'ota_sampled': sampled_v2(p_sum, gain),
    }
    total = combine_uv(parts.values())
    print('# ESTIMATE: .noise of OTA1 in the p2 configuration (flicker included) plus sampled kT/C;'
          ' ngspice has no periodic noise analysis')
    print(f'cs_pf = {cs_sim * 1e12:.4f}')
    print(f'cdac_pf = {cdac_sim * 1e12:.4f}')
    print(f'cs_nominal_pf = {nominal_total(cs) * 1e12:.4f}')
    print(f'cdac_nominal_pf = {nominal_total(cdac) * 1e12:.4f}')
    print(f'noise_gain = {gain:.4f}')
    print(f'ota_input_inband_uv = {math.sqrt(ota_inband_v2) * 1e6:.4f}')
    print(f'ota_lowfreq_uv = {math.sqrt(parts["ota_lowfreq"]) * 1e6:.4f}')
    print(f'ota_sampled_uv = {math.sqrt(parts["ota_sampled"]) * 1e6:.4f}')
    print(f'ktc_uv = {math.sqrt(parts["ktc"]) * 1e6:.4f}')
    print(f'vn_inband_uv = {total:.4f}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (NoiseBenchError, ValueError) as exc:
        print(f'noise bench FAILED: {exc}', file=sys.stderr)
        sys.exit(1)
