# Files a deck loads and the cache key

import os

import pytest

from ivory_span import ngspice, pool
from ivory_span.pool import Job

DECK = "* deck\n.include models/top.spice\n.end\n"
CORNERS = """* corners
.lib tt
.include tt/devices.spice
.endl tt

.lib ss
.include ss/devices.spice
.endl ss
"""


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    monkeypatch.setattr(ngspice, "version_line", lambda: "ngspice-45 : Circuit level simulation program")


@pytest.fixture
def models(tmp_path):
    """top.spice loads section tt of corners.lib, which includes tt/devices.spice."""
    files = {
        "top": tmp_path / "models" / "top.spice",
        "corners": tmp_path / "models" / "corners" / "corners.lib",
        "tt": tmp_path / "models" / "corners" / "tt" / "devices.spice",
        "ss": tmp_path / "models" / "corners" / "ss" / "devices.spice",
    }
    texts = {
        "top": '* top\n.lib "corners/corners.lib" tt\n',
        "corners": CORNERS,
        "tt": ".model nch nmos level=1 vto=0.4\n",
        "ss": ".model nch nmos level=1 vto=0.5\n",
    }
    for name, path in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[name])
    return files


def key(deck, base, spiceinit="", env=()):
    return pool.cache_key(Job(deck, spiceinit, tuple(env), "test"), base)


def edit_one_byte(path, mtime_ns):
    text = path.read_text()
    path.write_text(text.replace("vto=0.4", "vto=0.3"))
    assert len(path.read_text()) == len(text)
    os.utime(path, ns=(mtime_ns, mtime_ns))


def test_loaded_files_follow_sections(models, tmp_path):
    found = pool.loaded_files(DECK, "", {}, tmp_path)
    print("loaded:", [str(path.relative_to(tmp_path)) for path in found])
    assert found == sorted(models[name].resolve() for name in ("top", "corners", "tt"))
    assert models["ss"].resolve() not in found


def test_key_follows_third_file(models, tmp_path):
    before = key(DECK, tmp_path)
    assert key(DECK, tmp_path) == before
    edit_one_byte(models["tt"], models["tt"].stat().st_mtime_ns + 10**9)
    assert key(DECK, tmp_path) != before


def test_key_follows_edit_with_kept_mtime(models, tmp_path):
    before = key(DECK, tmp_path)
    edit_one_byte(models["tt"], models["tt"].stat().st_mtime_ns)
    assert key(DECK, tmp_path) != before


def test_key_ignores_other_section(models, tmp_path):
    before = key(DECK, tmp_path)
    models["ss"].write_text(".model nch nmos level=1 vto=0.6\n")
    assert key(DECK, tmp_path) == before


def test_key_follows_spiceinit(models, tmp_path):
    assert key(DECK, tmp_path, "set num_threads=1\n") != key(DECK, tmp_path, "set num_threads=2\n")


def test_key_follows_version(models, tmp_path, monkeypatch):
    before = key(DECK, tmp_path)
    monkeypatch.setattr(ngspice, "version_line", lambda: "ngspice-44 : Circuit level simulation program")
    assert key(DECK, tmp_path) != before


@pytest.mark.parametrize("missing", ["top", "tt"])
def test_missing_included_file_fails(models, tmp_path, missing):
    models[missing].unlink()
    with pytest.raises(FileNotFoundError, match="deck loads"):
        key(DECK, tmp_path)


def test_spiceinit_osdi_and_sourcepath(models, tmp_path, monkeypatch):
    # Take PDK_ROOT from the job alone
    monkeypatch.delenv("PDK_ROOT", raising=False)
    root = tmp_path / "kit"
    osdi = root / "osdi" / "psp103.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"\x7fELF stand-in")
    spiceinit = ("setcs sourcepath = ( $sourcepath $PDK_ROOT/../models/corners )\n"
                 "*osdi '$PDK_ROOT/osdi/absent.osdi'\n"
                 "osdi  '$PDK_ROOT/osdi/psp103.osdi'\n")
    env = {"PDK_ROOT": str(root)}

    # Name the library bare so that only the sourcepath finds it
    deck = "* deck\n.lib corners.lib tt\n.end\n"
    found = pool.loaded_files(deck, spiceinit, env, tmp_path)
    assert found == sorted([osdi.resolve(), models["corners"].resolve(), models["tt"].resolve()])

    before = key(deck, tmp_path, spiceinit, env.items())
    osdi.write_bytes(b"\x7fELF stand-ix")
    os.utime(osdi, ns=(osdi.stat().st_mtime_ns + 10**9,) * 2)
    assert key(deck, tmp_path, spiceinit, env.items()) != before


def test_missing_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    spiceinit = "osdi '$PDK_ROOT/osdi/psp103.osdi'\n"
    with pytest.raises(FileNotFoundError, match="psp103.osdi"):
        pool.loaded_files("* deck\n.end\n", spiceinit, {"PDK_ROOT": str(tmp_path)}, tmp_path)
