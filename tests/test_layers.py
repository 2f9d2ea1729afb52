import ast
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "lowstack"

# each layer and the layers that it may import
LAYERS = {
    "model": {"model"},
    "blocks": {"model", "blocks"},
    "training": {"model", "training"},
    "benches": {"model", "blocks", "training", "benches"},
}


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def project_modules():
    """{module name: source path} of every module in lowstack/."""
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def layer(module, modules):
    """Layer of a module of lowstack/, or None for a module that has none."""
    parts = module.split(".")
    if module not in modules or parts[0] != "lowstack":
        return None
    if len(parts) == 1:
        # the package itself, which every import of a module runs first
        return "model"
    if parts[1] in ("model", "blocks"):
        return parts[1]
    if len(parts) == 2:
        return "training" if parts[1] == "training" else "benches"
    return None


def imported(module, node, modules, package):
    """Modules that an import statement names, submodules resolved where they exist."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module or ""
    if node.level:
        anchor = module.split(".") if package else module.split(".")[:-1]
        anchor = anchor[:len(anchor) - node.level + 1]
        base = ".".join(anchor + ([node.module] if node.module else []))
    return [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base for alias in node.names]


def enclosing(tree):
    """{import node: name of the function or class around it} for every import below the top level."""
    found = {}

    def visit(node, owner):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                visit(child, child.name)
            elif isinstance(child, (ast.Import, ast.ImportFrom)):
                if node is not tree:
                    found[child] = owner
            else:
                visit(child, owner)

    visit(tree, None)
    return found


def violations(module, text, modules, package=False):
    """Imports of a higher layer and project imports below the top level, one line each."""
    own = layer(module, modules)
    if own is None:
        return [f"{module}: no layer for this module"]
    tree = ast.parse(text)
    nested = enclosing(tree)
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Import, ast.ImportFrom)):
            continue
        for target in imported(module, node, modules, package):
            if target.split(".")[0] != "lowstack":
                continue
            other = layer(target, modules)
            if other is None:
                found.append(f"{module}:{node.lineno}: imports {target}, which has no layer")
            elif other not in LAYERS[own]:
                found.append(f"{module}:{node.lineno}: imports {target} of layer {other}, not below layer {own}")
            if node in nested:
                place = f"inside {nested[node]}()" if nested[node] else "below the top level"
                found.append(f"{module}:{node.lineno}: imports {target} {place}, not at the top")
    return found


def top_imports(module, text, modules, package=False):
    tree = ast.parse(text)
    targets = set()
    for node in tree.body:
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            targets.update(target for target in imported(module, node, modules, package) if target in modules)
    return targets - {module}


def cycles(graph):
    """Each import circle found by a depth-first walk, as the list of its modules."""
    found, state = [], {}

    def walk(module, path):
        state[module] = "open"
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                found.append(path[path.index(target):] + [target])
            elif target not in state:
                walk(target, path + [target])
        state[module] = "done"

    for module in sorted(graph):
        if module not in state:
            walk(module, [module])
    return found


# the project's own modules

def test_every_module_imports_only_its_own_layer_or_below_and_at_the_top():
    modules = project_modules()
    found = []
    for module, path in modules.items():
        found += violations(module, path.read_text(), modules, path.name == "__init__.py")
    assert not found, "\n".join(found)


def test_the_modules_import_no_circle():
    modules = project_modules()
    graph = {module: top_imports(module, path.read_text(), modules, path.name == "__init__.py")
             for module, path in modules.items()}
    assert not cycles(graph), cycles(graph)


def test_the_layers_hold_the_modules_that_the_plan_names():
    modules = project_modules()
    for name in ("channel", "touchstone", "prbs", "waveform", "eye", "checker", "link", "dutyloop"):
        assert layer(f"lowstack.model.{name}", modules) == "model", name
    for name in ("modelblocks", "corners", "netcheck", "timing"):
        assert layer(f"lowstack.blocks.{name}", modules) == "blocks", name
    assert layer("lowstack.training", modules) == "training"
    for name in ("lanebench", "modelbench", "benchcommon", "muxdrv4", "margins", "logicbench"):
        assert layer(f"lowstack.{name}", modules) == "benches", name


# planted violations in made-up module text

PLANTED = """\
import numpy as np

from lowstack.blocks import modelblocks
from lowstack.model import prbs


def build():
    from lowstack.model.link import LinkModel
    import json

    return LinkModel, json, np, prbs, modelblocks
"""


def test_a_planted_higher_import_and_function_import_are_named_with_their_lines():
    modules = dict(project_modules(), **{"lowstack.model.planted": None})
    found = violations("lowstack.model.planted", PLANTED, modules)
    assert found == [
        "lowstack.model.planted:3: imports lowstack.blocks.modelblocks of layer blocks, not below layer model",
        "lowstack.model.planted:8: imports lowstack.model.link inside build(), not at the top",
    ]


def test_the_same_text_is_clean_in_a_bench_but_for_its_function_import():
    modules = dict(project_modules(), **{"lowstack.planted": None})
    assert violations("lowstack.planted", PLANTED, modules) == [
        "lowstack.planted:8: imports lowstack.model.link inside build(), not at the top"]


def test_training_and_the_block_simulations_may_not_import_each_other():
    modules = project_modules()
    assert violations("lowstack.training", "from lowstack.blocks import corners\n", modules) == [
        "lowstack.training:1: imports lowstack.blocks.corners of layer blocks, not below layer training"]
    assert violations("lowstack.blocks.timing", "import lowstack.training\n", modules) == [
        "lowstack.blocks.timing:1: imports lowstack.training of layer training, not below layer blocks"]


def test_relative_and_unknown_imports_are_resolved_or_refused():
    modules = dict(project_modules(), **{"lowstack.model.planted": None})
    assert violations("lowstack.model.planted", "from ..blocks import timing\nfrom . import eye\n", modules) == [
        "lowstack.model.planted:1: imports lowstack.blocks.timing of layer blocks, not below layer model"]
    assert violations("lowstack.model", "from .. import lanebench\n", modules, package=True) == [
        "lowstack.model:1: imports lowstack.lanebench of layer benches, not below layer model"]
    assert violations("lowstack.model.planted", "import lowstack.ghost\n", modules) == [
        "lowstack.model.planted:1: imports lowstack.ghost, which has no layer"]
    assert violations("lowstack.extra.planted", "", dict(modules, **{"lowstack.extra.planted": None})) == [
        "lowstack.extra.planted: no layer for this module"]


def test_a_planted_import_circle_is_found():
    graph = {"lowstack.lanebench": {"lowstack.margins"}, "lowstack.margins": {"lowstack.lanebench"},
             "lowstack.muxdrv4": {"lowstack.lanebench"}}
    assert cycles(graph) == [["lowstack.lanebench", "lowstack.margins", "lowstack.lanebench"]]
    assert cycles({"lowstack.muxdrv4": {"lowstack.lanebench"}}) == []


# the link model alone

MODEL_RUN = """\
import json
import shutil
import sys

import numpy as np

from lowstack.model import link
from lowstack.model.link import LinkModel

tools = {name: shutil.which(name) for name in ("ngspice", "iverilog")}

# a made-up transmitter: 16 mA main tap, 80 ps raised-cosine edges, 50 ohm and 350 fF a side
step = 2e-12
time = -100e-12 + step * np.arange(200)
edge = list(0.5 - 0.5 * np.cos(np.pi * np.clip(time / 80e-12, 0, 1)))
model = LinkModel(corner="made up", source="made up", shape_start=-100e-12, shape_step=step,
                  shapes={name: edge for name in link.SHAPES}, main_unit_a=2e-4, post_unit_a=-2e-4,
                  swing_ratio=0.5, output_conductance_s=0.02, output_capacitance_f=350e-15,
                  duty_points=[[0, 0.45, 0.45], [31, 0.45, 0.55], [16, 0.55, 0.55]], figures={})
eye, result = model.time_eye("4db", 0, 16, 0.45, 248, 203)
level = model.currents(0)[0] * model.transfer("4db", np.array([0.0]))[0].real
print(json.dumps(dict(tools=tools, width=eye.width_ui, height_mv=eye.height_mv, errors=result.errors,
                      compared=result.compared, level_mv=level * 1e3, tj_width=model.tj_width("4db", 0, 16, 0.45),
                      modules=sorted(name for name in sys.modules if name.startswith(("lowstack", "cocotb"))))))
"""


def test_the_link_model_gives_an_eye_without_ngspice_or_icarus(tmp_path):
    path = tmp_path / "bin"
    path.mkdir()
    (path / "python3").symlink_to(sys.executable)
    environment = dict(os.environ, PATH=str(path), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-c", MODEL_RUN], cwd=tmp_path, env=environment, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    figures = json.loads(run.stdout)

    assert figures["tools"] == {"ngspice": None, "iverilog": None}
    outside = [name for name in figures["modules"]
               if name not in ("lowstack", "lowstack.model") and not name.startswith("lowstack.model.")]
    assert not outside, outside
    assert figures["errors"] == 0 and figures["compared"] >= 127
    assert 0.85 < figures["width"] <= 1.0
    # the 4 dB channel and the pads take part of the settled swing of 2 x 16 mA x 24 ohm
    assert 0.5 * 2 * figures["level_mv"] < figures["height_mv"] < 2 * figures["level_mv"]
    assert 700 < 2 * figures["level_mv"] < 800
    assert 0.8 < figures["tj_width"] < figures["width"]
