# Measurement cache

import functools
import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

from opvar.kits import pdk_root
from opvar.spice import BUILD

ROOT = BUILD.parent

# Key layout version
FORMAT = "cache-2"


class CacheError(Exception):
    pass


@functools.cache
def ngspice_version() -> str:
    """Version line of the ngspice on PATH, read once per process."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CacheError(f"cannot run ngspice -v: {error}") from error

    # The first line is a row of asterisks, so take the first line naming ngspice
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise CacheError(f"ngspice -v printed no version line:\n{result.stdout}{result.stderr}")


def portable(text: str) -> str:
    """Text with the checkout and PDK locations replaced by their names."""
    pdk = pdk_root()
    return text.replace(str(ROOT), "$OPVAR_ROOT").replace(pdk, "$PDK_ROOT")


def file_hash(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise CacheError(f"cannot hash {path}: {error}") from error


def _text_hash(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def _plain(value, what: str, deck) -> str:
    try:
        return json.dumps(value, sort_keys=True, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CacheError(f"{what} of {deck.name} are not plain JSON: {error}") from error


def key(deck, kit, settings: dict, code_version: str) -> str:
    """SHA-256 over everything that decides a measurement."""
    if not isinstance(code_version, str) or not code_version:
        raise CacheError("a cache key needs a code version string")
    if deck.kit != kit.name:
        raise CacheError(f"deck {deck.name} is for kit {deck.kit}, not {kit.name}")
    if not isinstance(deck.meta, dict):
        raise CacheError(f"deck {deck.name} has no metadata dict")
    settings_text = _plain(settings, "measurement settings", deck)
    meta_text = _plain(deck.meta, "deck metadata", deck)

    # Hash paths in portable form, so a checkout elsewhere gives the same keys
    record = {
        "format": FORMAT,
        "deck": _text_hash(portable(deck.text)),
        "meta": _text_hash(portable(meta_text)),
        "ngspice": ngspice_version(),
        "includes": [[portable(str(path)), file_hash(path)] for path in deck.includes],
        "spiceinit": _text_hash(portable(kit.spiceinit_text())),
        "osdi": [[portable(str(path)), file_hash(path)] for path in kit.osdi],
        "settings": settings_text,
        "code": code_version,
    }
    return _text_hash(json.dumps(record, sort_keys=True))


class Cache:
    def __init__(self, root=BUILD / "cache"):
        root = Path(root)
        self.root = root if root.is_absolute() else ROOT / root

    def key(self, deck, kit, settings: dict, code_version: str) -> str:
        return key(deck, kit, settings, code_version)

    def path(self, key: str) -> Path:
        if len(key) != 64 or any(c not in "0123456789abcdef" for c in key):
            raise CacheError(f"not a cache key: {key!r}")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise CacheError(f"cannot read cache entry {path}: {error}") from error
        try:
            value = json.loads(text)
        except json.JSONDecodeError as error:
            raise CacheError(f"cache entry {path} is garbled: {error}") from error
        if not isinstance(value, dict):
            raise CacheError(f"cache entry {path} is not a JSON object")
        return value

    def put(self, key: str, value: dict) -> Path:
        """Write an entry under a temporary name and rename it, so no reader sees half an entry."""
        path = self.path(key)
        if not isinstance(value, dict):
            raise CacheError(f"cache value for {key} must be a dict, not {type(value).__name__}")
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{key[:16]}-", suffix=".tmp")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump(value, stream, sort_keys=True, allow_nan=False)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
        return path

