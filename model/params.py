# Fitted loop parameters

import dataclasses
import json
import re
from pathlib import Path

MODULI = range(10, 21)


class TableError(RuntimeError):
    pass


# pump register reset values
def read_pump_codes(path):
    """Ip and Ii codes for every N from 10 to 20, from the include that holds the pump registers' reset values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "PUMP_CODE_N" not in line:
            continue
        match = re.fullmatch(r"\s*localparam\s+logic\s*\[7:0\]\s*PUMP_CODE_N(\d+)\s*=\s*8'h([0-9a-fA-F]{2})\s*;\s*(//.*)?",
                             line)
        if not match:
            raise TableError(f"{path}:{number}: not a pump code line: {line.strip()}")
        modulus, value = int(match.group(1)), int(match.group(2), 16)
        if modulus in found:
            raise TableError(f"{path}:{number}: N = {modulus} given twice")
        found[modulus] = (value >> 4, value & 15)
    missing = [str(n) for n in MODULI if n not in found]
    if missing:
        raise TableError(f"{path}: no codes for N = " + ", ".join(missing))
    return {n: found[n] for n in MODULI}


@dataclasses.dataclass
class BandCurve:
    band: int
    vi: list          # V, rising
    freq_hz: list     # oscillator frequency at each vi, vp at v_pref


@dataclasses.dataclass
class Fit:
    corner: str
    vdd: float
    temp: float
    v_pref: float
    v_preset: float
    ib_a: float                       # bias output current as a consumer sees it
    bands: list                       # 16 BandCurve, band 0 fastest
    lock_band: dict                   # N -> band the search keeps
    lock_vi: dict                     # N -> vi for N x 50 MHz in that band
    kp_hz_per_v: dict                 # N -> Kp at the lock point
    ki_hz_per_v: dict                 # N -> Ki at the lock point
    ip_a: list                        # 16 codes, loop gain: charge per unit skew at zero skew
    ii_a: list                        # 16 codes, loop gain
    ip_mismatch: float                # static (up - dn) / mean at the code in use
    ii_mismatch: float
    r_ohm: float
    cr_f: float
    cint_f: float                     # small-signal capacitance vi shows at 2 MHz
    cint_low_f: float                 # the same at 0.4 MHz, replica path included
    pfd_overlap_s: float              # up and dn overlap at zero phase error
    pfd_delay_s: float                # ref edge to up edge
    leak_a: float                     # net current out of vi, pumps idle, trim at 64
    trim_lsb_a: float
    coarse_settle_s: float            # replica path settling after an acquisition step
    # net charge of a PFD cycle at zero error beyond the fitted currents, vi at the N = 20 lock point
    cycle_charge_vp_c: float = 0.0
    cycle_charge_vi_c: float = 0.0
    # static currents, 16 codes, mean of up and dn
    ip_static_a: list = dataclasses.field(default_factory=list)
    ii_static_a: list = dataclasses.field(default_factory=list)
    # charge a cycle against fb minus ref at the PFD, codes in use for N = 20
    pump_skew_s: list = dataclasses.field(default_factory=list)
    pump_charge_vp_c: list = dataclasses.field(default_factory=list)
    pump_charge_vi_c: list = dataclasses.field(default_factory=list)

    def to_json(self, path, generated_by=None):
        record = dataclasses.asdict(self)
        if generated_by:
            record = {"generated_by": generated_by, **record}
        Path(path).write_text(json.dumps(record, indent=1))

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("generated_by", None)
        data["bands"] = [BandCurve(**band) for band in data["bands"]]
        for key in ("lock_band", "lock_vi", "kp_hz_per_v", "ki_hz_per_v"):
            data[key] = {int(n): value for n, value in data[key].items()}
        return cls(**data)
