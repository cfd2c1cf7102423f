# Files a deck loads and the cache key

import os
import random

import pytest

from ivory_span.spice import cache as spice_cache, ngspice
from ivory_span.spice.models import loaded_files
from ivory_span.spice.cache import Job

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
    return spice_cache.cache_key(Job(deck, spiceinit, tuple(env), "test"), base)


def edit_one_byte(path, mtime_ns):
    text = path.read_text()
    path.write_text(text.replace("vto=0.4", "vto=0.3"))
    assert len(path.read_text()) == len(text)
    os.utime(path, ns=(mtime_ns, mtime_ns))


def test_loaded_files_follow_sections(models, tmp_path):
    found = loaded_files(DECK, "", {}, tmp_path)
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
    with pytest.raises(FileNotFoundError, match=" loads "):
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
    found = loaded_files(deck, spiceinit, env, tmp_path)
    assert found == sorted([osdi.resolve(), models["corners"].resolve(), models["tt"].resolve()])

    before = key(deck, tmp_path, spiceinit, env.items())
    osdi.write_bytes(b"\x7fELF stand-ix")
    os.utime(osdi, ns=(osdi.stat().st_mtime_ns + 10**9,) * 2)
    assert key(deck, tmp_path, spiceinit, env.items()) != before


def test_missing_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    spiceinit = "osdi '$PDK_ROOT/osdi/psp103.osdi'\n"
    with pytest.raises(FileNotFoundError, match="psp103.osdi"):
        loaded_files("* deck\n.end\n", spiceinit, {"PDK_ROOT": str(tmp_path)}, tmp_path)


# cache entries and run folders

OUTPUT = "".join(f"point {i} value={i * 0.5}\n" for i in range(40))


def read_forty(output):
    reports = ngspice.read_reports(output, "point", ["value"], "test")
    if sorted(reports) != list(range(40)):
        raise ngspice.NgspiceError(f"test: {len(reports)} of 40 points reported")
    return reports


class StandIn(list):
    """Takes the place of ngspice.run and records its run folders."""
    output = OUTPUT

    cpu = 1.5

    def __call__(self, deck, folder, spiceinit, env, label, limit):
        assert folder.is_dir()
        assert limit == ngspice.watchdog(1)
        self.append(folder)
        return ngspice.Run(self.output, self.cpu)


@pytest.fixture
def simulator(monkeypatch):
    stand_in = StandIn()
    monkeypatch.setattr(ngspice, "run", stand_in)
    return stand_in


def job_and_entry(tmp_path):
    job = Job("* deck\n.end\n", "", (), "test")
    key = spice_cache.cache_key(job)
    return job, tmp_path / "cache" / key[:2] / f"{key}.out"


def test_entry_round_trip(tmp_path):
    entry = tmp_path / "entry.out"
    spice_cache.store_entry(entry, OUTPUT)
    assert spice_cache.load_entry(entry) == OUTPUT
    assert list(tmp_path.iterdir()) == [entry]


@pytest.mark.parametrize("damage", ["cut in half", "random bytes", "one byte changed", "no head"])
def test_damaged_entry_fails_its_digest(tmp_path, damage):
    entry = tmp_path / "entry.out"
    spice_cache.store_entry(entry, OUTPUT)
    data = entry.read_bytes()
    damaged = {
        "cut in half": data[:len(data) // 2],
        "random bytes": random.Random(1).randbytes(len(data)),
        "one byte changed": data[:-10] + b"7" + data[-9:],
        "no head": OUTPUT.encode(),
    }[damage]
    assert damaged != data
    entry.write_bytes(damaged)
    with pytest.raises(spice_cache.EntryError, match="digest"):
        spice_cache.load_entry(entry)


def test_entry_is_used_and_damage_is_simulated_again(tmp_path, simulator, capsys):
    job, entry = job_and_entry(tmp_path)
    cache, runs = tmp_path / "cache", tmp_path / "runs"
    first = spice_cache.run_job(job, cache, runs, read_forty)
    assert len(simulator) == 1 and entry.is_file()
    assert (first.cpu, first.cached) == (1.5, False)
    again = spice_cache.run_job(job, cache, runs, read_forty)
    assert (again.value, again.cpu, again.cached) == (first.value, 0.0, True)
    assert len(simulator) == 1, "a sound entry was simulated again"

    # Cut the entry in half, then fill it with random bytes
    for count, damage in enumerate([lambda data: data[:len(data) // 2],
                                    lambda data: random.Random(2).randbytes(len(data))], start=2):
        entry.write_bytes(damage(entry.read_bytes()))
        assert spice_cache.run_job(job, cache, runs, read_forty) == first
        message = capsys.readouterr().err
        print(message, end="")
        assert f"{entry}: damaged cache entry" in message
        assert len(simulator) == count
        assert spice_cache.load_entry(entry) == OUTPUT


def test_entry_that_parses_incompletely_is_simulated_again(tmp_path, simulator, capsys):
    job, entry = job_and_entry(tmp_path)
    spice_cache.store_entry(entry, OUTPUT.split("point 20")[0])
    assert len(spice_cache.run_job(job, tmp_path / "cache", tmp_path / "runs", read_forty).value) == 40
    assert "20 of 40 points reported" in capsys.readouterr().err
    assert len(simulator) == 1
    assert spice_cache.load_entry(entry) == OUTPUT


def test_incomplete_output_is_not_cached(tmp_path, simulator):
    job, entry = job_and_entry(tmp_path)
    simulator.output = OUTPUT.replace("point 39 value=19.5\n", "")
    with pytest.raises(ngspice.NgspiceError, match=r"39 of 40 points reported \(run folder .*runs"):
        spice_cache.run_job(job, tmp_path / "cache", tmp_path / "runs", read_forty)
    assert not entry.exists()
    assert simulator[0].is_dir(), "the folder of a failed run was removed"

    # A later complete run is cached
    simulator.output = OUTPUT
    spice_cache.run_job(job, tmp_path / "cache", tmp_path / "runs", read_forty)
    assert spice_cache.load_entry(entry) == OUTPUT


def test_every_run_has_a_folder_of_its_own(tmp_path, simulator):
    job, entry = job_and_entry(tmp_path)
    for _ in range(2):
        spice_cache.run_job(job, tmp_path / "cache", tmp_path / "runs")
        entry.unlink()
    first, second = simulator
    print("run folders:", first.name, second.name)
    assert first != second
    assert first.name.startswith(entry.stem[:16] + "-") and second.name.startswith(entry.stem[:16] + "-")
    assert not first.exists() and not second.exists()


def test_key_follows_the_simulator(tmp_path, monkeypatch):
    binary, spinit, codemodel = tmp_path / "ngspice", tmp_path / "spinit", tmp_path / "analog.cm"
    binary.write_bytes(b"\x7fELF build one")
    spinit.write_text("codemodel analog.cm\n")
    installed = [(binary, True), (spinit, True), (codemodel, False)]
    monkeypatch.setattr(ngspice, "installation", lambda: tuple(installed))
    job = Job("* deck\n.end\n", "", (), "test")
    before = spice_cache.cache_key(job, tmp_path)

    # Another build with the same version line
    binary.write_bytes(b"\x7fELF build two")
    os.utime(binary, ns=(binary.stat().st_mtime_ns + 10**9,) * 2)
    after_binary = spice_cache.cache_key(job, tmp_path)
    assert after_binary != before

    # A code model that appears
    codemodel.write_bytes(b"\x7fELF model")
    installed[2] = (codemodel, True)
    assert spice_cache.cache_key(job, tmp_path) not in (before, after_binary)


def test_installation_of_this_machine():
    found = ngspice.installation()
    print("ngspice installation:", [(str(path), present) for path, present in found])
    assert found[0] == (ngspice.binary(), True)
    assert found[1][0].name == "spinit" and found[1][1]
