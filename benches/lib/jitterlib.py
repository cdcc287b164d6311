"""The jitter bench's deck helpers, shared with its transient-noise check
(benches/lib/trnoise_check.py): its templates' filling (@NAME@ placeholders), the band's bits as
voltages, and the ring's cells and parent for kspice.run."""
import pathlib
import re

from kspice import BenchError

BENCHES = pathlib.Path(__file__).resolve().parents[1]    # the jitter bench's deck templates
RING = dict(cells=["ring_stage", "bank", "d2s"], parents=["ring"])


def fill(name, **kv):
    """The template benches/NAME with each @KEY@ replaced; every placeholder must be filled."""
    text = (BENCHES / name).read_text()
    for k, v in kv.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{name}: placeholders not filled: {sorted(set(left))}")
    return text


def bits(c, band, width=4):
    return [c["vdd"] * ((band >> i) & 1) for i in range(width)]


def band_kv(c, band):
    b = bits(c, band)
    return dict(BAND=band, B0=b[0], B1=b[1], B2=b[2], B3=b[3])
