from pathlib import Path

import pytest

from conftest import run_ngspice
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


# CASES
# Every case is its own circuit with its own sources, and all the cases of a
# corner run in one deck, because loading the kit takes most of each run.
def primitives(kind):
    return [primitive for primitive in PARAMETER_SET.primitives.values() if primitive.kind == kind]


def device_case(tag, device, w, l):
    sign = polarity(device)
    model = params.DEVICES[device]["model"]
    circuit = f"""\
X{tag} d_{tag} g_{tag} 0 0 {model} w={schematic.size(w)} l={schematic.size(l)} nf=1
Vd_{tag} d_{tag} 0 {sign * BIAS}
Vg_{tag} g_{tag} 0 {sign * BIAS}"""
    measures = {"id": f"{-sign} * i(vd_{tag})"}
    return circuit, measures


def pair_case(tag, primitive):
    sign = polarity(primitive.device)
    nodes = " ".join(f"{port}_{tag}" for port in primitive.ports)
    circuit = f"""\
X{tag} {nodes} {primitive.name}
Vd1_{tag} d1_{tag} 0 {sign * BIAS}
Vd2_{tag} d2_{tag} 0 {sign * BIAS}
Vg1_{tag} g1_{tag} 0 {sign * BIAS}
Vg2_{tag} g2_{tag} 0 {sign * BIAS}
Vs_{tag} s_{tag} 0 {sign * PAIR_SOURCE}
Vb_{tag} b_{tag} 0 0"""
    measures = {"i1": f"{-sign} * i(vd1_{tag})", "i2": f"{-sign} * i(vd2_{tag})", "isrc": f"{sign} * i(vs_{tag})"}
    return circuit, measures


def mirror_outputs(primitive):
    return [port for port in primitive.ports if port.startswith("out")]


def mirror_case(tag, primitive):
    sign = polarity(primitive.device)
    nodes = " ".join(f"{port}_{tag}" for port in primitive.ports)
    sources = "\n".join(f"V{port}_{tag} {port}_{tag} 0 {sign * MIRROR_OUT}" for port in mirror_outputs(primitive))
    circuit = f"""\
X{tag} {nodes} {primitive.name}
Iref_{tag} 0 ref_{tag} {sign * MIRROR_REFERENCE}
{sources}
Vs_{tag} s_{tag} 0 0
Vb_{tag} b_{tag} 0 0"""
    measures = {f"i{port}": f"{-sign} * i(v{port}_{tag})" for port in mirror_outputs(primitive)}
    measures.update(isrc=f"{sign} * i(vs_{tag})", vref=f"{sign} * v(ref_{tag})")
    return circuit, measures


def cascode_case(tag, primitive):
    sign = polarity(primitive.device)
    nodes = " ".join(f"{port}_{tag}" for port in primitive.ports)
    circuit = f"""\
X{tag} {nodes} {primitive.name}
Vd_{tag} d_{tag} 0 {sign * BIAS * 2}
Vcas_{tag} g_cas_{tag} 0 {sign * BIAS * 2}
Vg_{tag} g_{tag} 0 {sign * BIAS}
Vs_{tag} s_{tag} 0 0
Vb_{tag} b_{tag} 0 0"""
    measures = {"id": f"{-sign} * i(vd_{tag})", "isrc": f"{sign} * i(vs_{tag})"}
    return circuit, measures


def device_key(device, w, l):
    return f"{device}-w{schematic.size(w)}-l{schematic.size(l)}"


CASES = ([(device_key(*size), device_case, size) for size in SIZES]
         + [(primitive.name, pair_case, (primitive,)) for primitive in primitives("pair")]
         + [(primitive.name, mirror_case, (primitive,)) for primitive in primitives("mirror")]
         + [(primitive.name, cascode_case, (primitive,)) for primitive in primitives("cascode")])


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, kit_library):
    """The figures of every case at a corner, keyed by case and name, from one deck per corner."""
    folder = tmp_path_factory.mktemp("operating_points")
    include = folder / "primitives.spice"
    include.write_text("\n".join(schematic.render(primitive) for primitive in PARAMETER_SET.primitives.values()))
    results = {}

    def figures(corner):
        if corner not in results:
            circuits, lets, names = [], [], {}
            for index, (key, build, arguments) in enumerate(CASES):
                circuit, measures = build(f"c{index}", *arguments)
                circuits.append(f"* {key}\n{circuit}")
                for name, expression in measures.items():
                    vector = f"{name}_c{index}"
                    lets.append(f"let {vector} = {expression}\nprint {vector}")
                    names[vector] = (key, name)
            deck = f"* every operating-point case at {corner}\n.lib {kit_library} {corner}\n.include {include}\n"
            deck += "\n".join(circuits) + "\n.control\nop\n" + "\n".join(lets) + "\n.endc\n.end\n"
            values = run_ngspice(folder / corner, deck, list(names))
            results[corner] = {}
            for vector, (key, name) in names.items():
                results[corner].setdefault(key, {})[name] = values[vector]
        return results[corner]

    return figures


def test_cases_are_named_once():
    keys = [key for key, _, _ in CASES]
    assert len(keys) == len(set(keys))


# SINGLE DEVICES

def test_sizes_cover_primitives_and_block():
    assert len(SIZES) == len(set(SIZES))
    assert set(SIZES) == set(PARAMETER_SET.sizes()) | set(BLOCK.sizes())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device, w, l", SIZES, ids=[device_key(*size) for size in SIZES])
def test_device(operating_points, device, w, l, corner):
    current = operating_points(corner)[device_key(device, w, l)]["id"]
    print(f"{device} w={w} l={l} {corner}: id = {current * 1e6:.2f} uA")

    assert current > 0
    assert_in_band(current, square_law(device, w, l, BIAS), f"{device} w={w} l={l} at {corner}")


# PRIMITIVES

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("primitive", primitives("pair"), ids=lambda primitive: primitive.name)
def test_pair(operating_points, primitive, corner):
    values = operating_points(corner)[primitive.name]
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
def test_mirror(operating_points, primitive, corner):
    values = operating_points(corner)[primitive.name]
    outputs = mirror_outputs(primitive)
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
def test_cascode(operating_points, primitive, corner):
    values = operating_points(corner)[primitive.name]
    drain, source = values["id"], values["isrc"]
    print(f"{primitive.name} {corner}: id = {drain * 1e6:.2f} uA, isrc = {source * 1e6:.2f} uA")

    # The gate level sets the current, so it is the square law of that level alone.
    assert drain > 0
    assert abs(source - drain) < SUM_TOLERANCE * source, "the stack's current leaks"
    expected = primitive.fingers * square_law(primitive.device, primitive.w, primitive.l, BIAS)
    assert_in_band(drain, expected, f"{primitive.name} at {corner}")
