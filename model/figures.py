"""The model's input figures: one TOML file a corner.

Every figure the loop model needs from the blocks (the DCO's band table and
proportional steps, the detector's offset, decision delay and random jitter,
the dividers' delay, the logic's output delay, the self-oscillation
frequency, the reference frequency) comes from this file; the model holds no
corner value of its own. read_figures() raises FigureError on a missing
file, a file that is not TOML, a missing or unknown key, a value of the
wrong type, length or sign, or a band table whose bands do not rise.
"""
import math
import tomllib

import numpy as np

N_BANDS = 64

# section -> key -> (kind, rule); kind "num" or "list"
_SCHEMA = {
    "reference": {"f_ref_hz": "pos"},
    "dco": {"f_fine0_hz": "table", "f_fine1023_hz": "table", "prop_step": "prop"},
    "detector": {"offset_s": "any", "decision_delay_s": "nonneg", "jitter_rms_s": "nonneg"},
    "dividers": {"delay_s": "nonneg"},
    "logic": {"ctrl_delay_s": "nonneg", "k_q26": "byte"},
    "selfosc": {"f_osc_hz": "pos"},
}
_TOP = {"corner"}


class FigureError(Exception):
    """The figures file is missing, garbled or incomplete."""


def _num(where, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise FigureError(f"{where}: {v!r} is not a number")
    x = float(v)
    if not math.isfinite(x):
        raise FigureError(f"{where}: {v!r} is not finite")
    return x


def check(raw, name="figures"):
    """Validate a parsed figures dict; return a Figures object."""
    if not isinstance(raw, dict):
        raise FigureError(f"{name}: not a table")
    for key in raw:
        if key not in _SCHEMA and key not in _TOP:
            raise FigureError(f"{name}: unknown key {key!r}")
    out = {}
    for sec, keys in _SCHEMA.items():
        if sec not in raw:
            raise FigureError(f"{name}: missing section [{sec}]")
        tab = raw[sec]
        if not isinstance(tab, dict):
            raise FigureError(f"{name}: [{sec}] is not a table")
        for key in tab:
            if key not in keys:
                raise FigureError(f"{name}: unknown key {sec}.{key}")
        for key, rule in keys.items():
            where = f"{name}: {sec}.{key}"
            if key not in tab:
                raise FigureError(f"{where} is missing")
            v = tab[key]
            if rule in ("table", "prop"):
                if not isinstance(v, list):
                    raise FigureError(f"{where} is not a list")
                arr = np.array([_num(f"{where}[{i}]", x) for i, x in enumerate(v)])
                want = N_BANDS if rule == "table" else 4
                if len(arr) != want:
                    raise FigureError(f"{where} has {len(arr)} values, not {want}")
                if np.any(arr <= 0):
                    raise FigureError(f"{where}: a value is not positive")
                if rule == "prop" and np.any(np.diff(arr) <= 0):
                    raise FigureError(f"{where}: the steps do not grow from gear 00 to gear 11")
                out[f"{sec}.{key}"] = arr
            else:
                x = _num(where, v)
                if rule == "pos" and not x > 0:
                    raise FigureError(f"{where} = {x!r} is not positive")
                if rule == "nonneg" and x < 0:
                    raise FigureError(f"{where} = {x!r} is negative")
                if rule == "byte" and not (x == int(x) and 0 <= x <= 255):
                    raise FigureError(f"{where} = {x!r} is not an 8-bit register value")
                out[f"{sec}.{key}"] = x
    f0, f1 = out["dco.f_fine0_hz"], out["dco.f_fine1023_hz"]
    if np.any(f1 <= f0):
        raise FigureError(f"{name}: a band whose fine-1023 frequency is not above its fine-0 one")
    if np.any(np.diff((f0 + f1) / 2) <= 0):
        raise FigureError(f"{name}: band centres do not rise with the band code")
    t_ref = 1.0 / out["reference.f_ref_hz"]
    if out["detector.decision_delay_s"] >= t_ref:
        raise FigureError(f"{name}: detector.decision_delay_s is a whole reference period or more")
    if out["logic.ctrl_delay_s"] >= t_ref / 2:
        raise FigureError(f"{name}: logic.ctrl_delay_s is half a reference period or more")
    if abs(out["detector.offset_s"]) >= t_ref / 4:
        raise FigureError(f"{name}: detector.offset_s is a quarter period or more")
    return Figures(out, str(raw.get("corner", "")))


class Figures:
    """Validated figures, as attributes (SI units)."""

    def __init__(self, d, corner=""):
        self.corner = corner
        self.f_ref = d["reference.f_ref_hz"]
        self.f_fine0 = d["dco.f_fine0_hz"]
        self.f_fine1023 = d["dco.f_fine1023_hz"]
        self.prop_step = d["dco.prop_step"]
        self.det_offset = d["detector.offset_s"]
        self.det_delay = d["detector.decision_delay_s"]
        self.jitter_rms = d["detector.jitter_rms_s"]
        self.div_delay = d["dividers.delay_s"]
        self.ctrl_delay = d["logic.ctrl_delay_s"]
        self.k_q26 = int(d["logic.k_q26"])
        self.f_osc = d["selfosc.f_osc_hz"]

    def scaled(self, s):
        """A copy whose band table is multiplied by s (a target position
        moved across the band grid)."""
        c = Figures.__new__(Figures)
        c.__dict__.update(self.__dict__)
        c.f_fine0 = self.f_fine0 * s
        c.f_fine1023 = self.f_fine1023 * s
        return c

    def with_(self, **kw):
        """A copy with some attributes replaced (jitter_rms=0.0, ...)."""
        c = Figures.__new__(Figures)
        c.__dict__.update(self.__dict__)
        for k, v in kw.items():
            if k not in c.__dict__:
                raise FigureError(f"no figure {k!r}")
            c.__dict__[k] = v
        return c


def read_figures(path):
    """Read and check a figures file (TOML)."""
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except OSError as e:
        raise FigureError(f"cannot read {path}: {e}") from e
    except tomllib.TOMLDecodeError as e:
        raise FigureError(f"{path} is not valid TOML: {e}") from e
    return check(raw, str(path))
