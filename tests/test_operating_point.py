from pathlib import Path

import pytest

from pistil import block, params, schematic

PARAMETERS = Path(__file__).resolve().parent.parent / "params" / "primitives.toml"
PARAMETER_SET = params.load(PARAMETERS)
BLOCK = block.load(PARAMETERS.parent / "oscillator_core.toml", PARAMETER_SET)
CORNERS = ("tt", "ss", "ff")

# Every primitive size, then the block's own sizes that no primitive shares
SIZES = PARAMETER_SET.sizes() + [size for size in BLOCK.sizes() if size not in PARAMETER_SET.sizes()]

# Square law with rough effective uCox (A/V^2) and threshold (V) of the
# thick-oxide devices. A band of a factor of 3 either way ignores model detail
# but catches a factor of 10 in size, units or bias.
SQUARE_LAW = {"n": (100e-6, 0.8), "p": (40e-6, 1.0)}
BAND = 3.0

# Bias magnitudes in V, negated for a p-type device
BIAS = 1.65
PAIR_SOURCE = 0.3
BODY_SHIFT = 0.15    # threshold rise at 0.3 V source-to-body
MIRROR_REFERENCE = 5e-6
MIRROR_OUT = 1.5

# Body current reaches about 1% in a p-type mirror at ss, while a unit whose
# source is wired elsewhere moves the sum by 10% or more.
SUM_TOLERANCE = 0.05


def polarity(device):
    return 1 if params.DEVICES[device]["type"] == "n" else -1


def square_law(device, w, l, vgs, shift=0.0):
    kp, threshold = SQUARE_LAW[params.DEVICES[device]["type"]]
    return 0.5 * kp * w / l * (vgs - threshold - shift) ** 2


def assert_in_band(current, expected, what):
    assert expected / BAND < current < expected * BAND, (
        f"{what}: {current * 1e6:.2f} uA is outside {expected / BAND * 1e6:.1f} to {expected * BAND * 1e6:.1f} uA")


# SINGLE DEVICES

def test_sizes_cover_primitives_and_block():
    assert len(SIZES) == len(set(SIZES))
    assert set(SIZES) == set(PARAMETER_SET.sizes()) | set(BLOCK.sizes())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device, w, l", SIZES,
                         ids=[f"{d}-w{schematic.size(w)}-l{schematic.size(l)}" for d, w, l in SIZES])
def test_device(ngspice, kit_library, device, w, l, corner):
    sign = polarity(device)
    model = params.DEVICES[device]["model"]
    deck = f"""\
* {model} w={schematic.size(w)} l={schematic.size(l)} at {corner}
.lib {kit_library} {corner}
Xdut d g 0 0 {model} w={schematic.size(w)} l={schematic.size(l)} nf=1
Vd d 0 {sign * BIAS}
Vg g 0 {sign * BIAS}
.control
op
let id = {-sign} * i(vd)
print id
.endc
.end
"""
    current = ngspice(deck, ["id"])["id"]
    print(f"{device} w={w} l={l} {corner}: id = {current * 1e6:.2f} uA")

    assert current > 0
    assert_in_band(current, square_law(device, w, l, BIAS), f"{device} w={w} l={l} at {corner}")


# PRIMITIVES

def primitives(kind):
    return [primitive for primitive in PARAMETER_SET.primitives.values() if primitive.kind == kind]


def include(tmp_path, primitive):
    path = tmp_path / f"{primitive.name}.spice"
    path.write_text(schematic.render(primitive))
    return path


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("primitive", primitives("pair"), ids=lambda primitive: primitive.name)
def test_pair(ngspice, kit_library, tmp_path, primitive, corner):
    sign = polarity(primitive.device)
    deck = f"""\
* {primitive.name} at {corner}
.lib {kit_library} {corner}
.include {include(tmp_path, primitive)}
Xdut d1 d2 g1 g2 s b {primitive.name}
Vd1 d1 0 {sign * BIAS}
Vd2 d2 0 {sign * BIAS}
Vg1 g1 0 {sign * BIAS}
Vg2 g2 0 {sign * BIAS}
Vs s 0 {sign * PAIR_SOURCE}
Vb b 0 0
.control
op
let i1 = {-sign} * i(vd1)
let i2 = {-sign} * i(vd2)
let isrc = {sign} * i(vs)
print i1
print i2
print isrc
.endc
.end
"""
    values = ngspice(deck, ["i1", "i2", "isrc"])
    print(f"{primitive.name} {corner}: " + ", ".join(f"{name} = {value * 1e6:.2f} uA" for name, value in values.items()))

    first, second, source = values["i1"], values["i2"], values["isrc"]
    assert first > 0 and second > 0
    assert abs(first - second) < 1e-3 * first, "matched halves carry different currents"
    assert abs(source - first - second) < SUM_TOLERANCE * source, "source current is not the sum of the drains"
    expected = primitive.fingers * square_law(primitive.device, primitive.w, primitive.l,
                                              BIAS - PAIR_SOURCE, BODY_SHIFT)
    assert_in_band(first, expected, f"{primitive.name} at {corner}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("primitive", primitives("mirror"), ids=lambda primitive: primitive.name)
def test_mirror(ngspice, kit_library, tmp_path, primitive, corner):
    sign = polarity(primitive.device)
    outputs = [port for port in primitive.ports if port.startswith("out")]
    sources = "\n".join(f"V{port} {port} 0 {sign * MIRROR_OUT}" for port in outputs)
    measures = "\n".join(f"let i{port} = {-sign} * i(v{port})\nprint i{port}" for port in outputs)
    deck = f"""\
* {primitive.name} at {corner}
.lib {kit_library} {corner}
.include {include(tmp_path, primitive)}
Xdut {" ".join(primitive.ports)} {primitive.name}
Iref 0 ref {sign * MIRROR_REFERENCE}
{sources}
Vs s 0 0
Vb b 0 0
.control
op
{measures}
let isrc = {sign} * i(vs)
let vref = {sign} * v(ref)
print isrc
print vref
.endc
.end
"""
    values = ngspice(deck, [f"i{port}" for port in outputs] + ["isrc", "vref"])
    source, reference = values["isrc"], values["vref"]
    print(f"{primitive.name} {corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()))

    units = {"out": primitive.out_fingers, "out2": primitive.out2_fingers}
    for port in outputs:
        output = values[f"i{port}"]
        ratio = output / MIRROR_REFERENCE
        target = units[port] / primitive.ref_fingers
        assert output > 0
        assert abs(ratio - target) < 0.1 * target, f"{port} ratio {ratio:.3f} against {target:g}"
    total = MIRROR_REFERENCE + sum(values[f"i{port}"] for port in outputs)
    assert abs(source - total) < SUM_TOLERANCE * source, "source current is not reference plus outputs"
    assert 0 < reference < BIAS, f"reference sits at {reference:.3f} V"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("primitive", primitives("cascode"), ids=lambda primitive: primitive.name)
def test_cascode(ngspice, kit_library, tmp_path, primitive, corner):
    sign = polarity(primitive.device)
    deck = f"""\
* {primitive.name} at {corner}
.lib {kit_library} {corner}
.include {include(tmp_path, primitive)}
Xdut d g_cas g s b {primitive.name}
Vd d 0 {sign * BIAS * 2}
Vcas g_cas 0 {sign * BIAS * 2}
Vg g 0 {sign * BIAS}
Vs s 0 0
Vb b 0 0
.control
op
let id = {-sign} * i(vd)
let isrc = {sign} * i(vs)
print id
print isrc
.endc
.end
"""
    values = ngspice(deck, ["id", "isrc"])
    drain, source = values["id"], values["isrc"]
    print(f"{primitive.name} {corner}: id = {drain * 1e6:.2f} uA, isrc = {source * 1e6:.2f} uA")

    # The gate level sets the current, so it is the square law of that level alone.
    assert drain > 0
    assert abs(source - drain) < SUM_TOLERANCE * source, "the stack's current leaks"
    expected = primitive.fingers * square_law(primitive.device, primitive.w, primitive.l, BIAS)
    assert_in_band(drain, expected, f"{primitive.name} at {corner}")
