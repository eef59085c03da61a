"""Bit-stream files (tests/cases/*.bits).

Format: the characters 0 and 1 are bits, in order; '#' starts a comment that runs to the end of
the line; whitespace is ignored anywhere. Any other character, or a file without a single bit,
is an error (BitStreamError) naming the file, line and column.
"""
from pathlib import Path


class BitStreamError(ValueError):
    pass


def parse(text: str, origin: str = "<string>") -> list:
    bits = []
    for ln, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0]
        for col, ch in enumerate(body, 1):
            if ch in "01":
                bits.append(int(ch))
            elif not ch.isspace():
                raise BitStreamError(f"{origin}:{ln}:{col}: '{ch}' is not a bit (only 0, 1, whitespace and # comments)")
    if not bits:
        raise BitStreamError(f"{origin}: no bits in the stream")
    return bits


def read(path) -> list:
    p = Path(path)
    if not p.is_file():
        raise BitStreamError(f"{p}: no such bit-stream file")
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise BitStreamError(f"{p}: not a text file")
    return parse(text, str(p))
