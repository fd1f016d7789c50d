import ast
import graphlib
from pathlib import Path

from sesringsizer.design import ROOT

CASES = ROOT / "tests/cases/layers"
FOLDERS = ("models", "sizing", "views")
# the commands, above every folder
COMMANDS = ("linearity", "rival", "supply", "__main__")


def module_files(folder):
    """{module name: path} of every module under a package folder, an __init__ named by its folder."""
    files = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = path.relative_to(folder).with_suffix("").parts
        files[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return files


def package_layers(folder):
    """The base modules, the modules of each folder in order, then the commands."""
    names = list(module_files(folder))
    folders = [[name for name in names if name.split(".")[0] == top] for top in FOLDERS]
    placed = {name for group in folders for name in group} | set(COMMANDS)
    return [[name for name in names if name not in placed], *folders, list(COMMANDS)]


def imported(name, path, package, known):
    """The modules of the package that a module imports anywhere in its file, and a problem for each import that
    the check cannot follow."""
    found, faults = set(), []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.level:
            faults.append(f"{name} line {node.lineno} has a relative import")
            continue
        if isinstance(node, ast.Import):
            pairs = [(alias.name, None) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            pairs = [(node.module, alias.name) for alias in node.names]
        else:
            continue
        for module, member in pairs:
            if module != package and not module.startswith(package + "."):
                continue
            target = module.removeprefix(package).lstrip(".")
            inner = f"{target}.{member}".lstrip(".")
            if target not in known:
                faults.append(f"{name} line {node.lineno} imports {module}, which has no file")
            else:
                found.add(inner if member and inner in known else target)
    return found, faults


def problems(folder, layers):
    """A module that is in no layer or in two, a module of a layer without a file, an import of a higher layer
    and a cycle of imports within a layer."""
    folder = Path(folder)
    files = module_files(folder)
    level_of, found = {}, []
    for level, names in enumerate(layers):
        for name in names:
            if name in level_of:
                found.append(f"{name} is in two layers")
            level_of[name] = level
            if name not in files:
                found.append(f"{name} is in a layer but has no file")
    found += [f"{name} is in no layer" for name in files if name not in level_of]

    graph = {}
    for name in sorted(files.keys() & level_of.keys()):
        targets, faults = imported(name, files[name], folder.name, files.keys() | {""})
        found += faults
        for target in sorted(targets - {name}):
            if level_of.get(target, -1) > level_of[name]:
                found.append(f"{name} imports {target}, which is in a higher layer")
            elif level_of.get(target) == level_of[name]:
                graph.setdefault(name, set()).add(target)
    try:
        graphlib.TopologicalSorter(graph).prepare()
    except graphlib.CycleError as error:
        found.append(f"a cycle of imports within a layer: {' -> '.join(error.args[1])}")
    return found


# the package

def test_package_keeps_its_layers():
    folder = ROOT / "sesringsizer"
    assert problems(folder, package_layers(folder)) == []


def test_package_layers_hold_each_folder():
    base, models, sizing, views, commands = package_layers(ROOT / "sesringsizer")
    assert {"", "design", "devices", "liberty", "record_files", "sizes", "vga"} <= set(base)
    assert {"models", "models.starved", "models.twodevice"} <= set(models)
    assert {"sizing", "sizing.readers", "sizing.rounds", "sizing.search"} <= set(sizing)
    assert {"views", "views.datasheet", "views.record"} <= set(views)
    assert commands == list(COMMANDS)


# invented packages

ORDER = [["kit"], ["cell"], ["search"]]


def test_modules_in_order_pass():
    assert problems(CASES / "ordered", ORDER) == []


def test_import_of_a_higher_layer_fails():
    assert problems(CASES / "ordered", [["cell"], ["kit"], ["search"]]) == [
        "cell imports kit, which is in a higher layer"]


def test_cycle_within_a_layer_fails():
    # second imports first only inside a function, which closes the cycle
    found = problems(CASES / "looped", [["first", "second"]])
    assert len(found) == 1
    assert found[0].startswith("a cycle of imports within a layer: ")
    assert {"first", "second"} <= set(found[0].split(": ")[1].split(" -> "))


def test_module_without_a_file_fails():
    assert problems(CASES / "ordered", [["kit"], ["cell"], ["search", "sheet"]]) == [
        "sheet is in a layer but has no file"]


def test_module_in_no_layer_fails():
    assert problems(CASES / "ordered", ORDER[:2]) == ["search is in no layer"]


def test_import_that_the_check_cannot_follow_fails():
    assert problems(CASES / "stray", [["probe"]]) == ["probe line 1 has a relative import",
                                                      "probe line 2 imports stray.bench, which has no file"]


def test_missing_package_folder_fails():
    assert problems(CASES / "absent", ORDER) == [f"{name} is in a layer but has no file" for name in
                                                 ("kit", "cell", "search")]
