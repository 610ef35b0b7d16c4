"""What training must decide, worked out from the errors that the link model injected during each scan."""

from dataclasses import dataclass

SCAN_STATES = (4, 5)
TRIMS = 16

# Bits sampled in the last three cycles at a trim code reach the checkers while the next one is blanked.
UNCHECKED_CYCLES = 3


@dataclass
class Scan:
    code: int
    clean_even: list
    clean_odd: list


@dataclass
class Outcome:
    done: bool
    fail_cause: int
    code: int
    trim_even: int
    trim_odd: int
    top_trim_even: int
    top_trim_odd: int
    scanned_codes: list


def scans_from_record(record):
    """Whole scans in the link's record, each with the clean trim codes of both banks."""
    groups = []
    for entry in record:
        key = (entry.code, entry.trim_even, entry.trim_odd, entry.tag in SCAN_STATES)
        if not groups or groups[-1][0] != key:
            groups.append((key, []))
        groups[-1][1].append((entry.flips_even, entry.flips_odd))

    scans, current = [], None
    for (code, trim_even, trim_odd, scanning), flips in groups:
        if not scanning:
            current = None
            continue
        if trim_even != trim_odd:
            raise ValueError(f"scan at code {code} moved the banks apart ({trim_even}, {trim_odd})")
        checked = flips[:-UNCHECKED_CYCLES]
        clean_even = not any(even for even, _ in checked)
        clean_odd = not any(odd for _, odd in checked)
        if trim_even == 0:
            current = Scan(code, [], [])
            scans.append(current)
        if current is None or current.code != code or len(current.clean_even) != trim_even:
            raise ValueError(f"trim code {trim_even} at code {code} is out of scan order")
        current.clean_even.append(clean_even)
        current.clean_odd.append(clean_odd)
    return [scan for scan in scans if len(scan.clean_even) == TRIMS]


def widest_run(clean):
    """(start, length) of the first widest run of clean trim codes."""
    best, start, length = (0, 0), 0, 0
    for trim, good in enumerate(clean):
        if good:
            start, length = (trim, 1) if length == 0 else (start, length + 1)
            if length > best[1]:
                best = (start, length)
        else:
            length = 0
    return best


def centre(clean):
    start, length = widest_run(clean)
    return start + length // 2


def expected_outcome(scans, guard):
    """Training's result from its scans: top trims, descent to the first code with any error, kept code."""
    if not scans or scans[0].code != 7:
        raise ValueError("the first scan is not at the top code")
    top = scans[0]
    scanned = [scan.code for scan in scans]
    if widest_run(top.clean_even)[1] == 0 or widest_run(top.clean_odd)[1] == 0:
        return Outcome(False, 2, 7, 8, 8, 8, 8, scanned)
    top_even, top_odd = centre(top.clean_even), centre(top.clean_odd)

    lowest, index = 7, 1
    while lowest > 0:
        if index >= len(scans):
            raise ValueError(f"training ended without scanning code {lowest - 1}")
        scan = scans[index]
        if scan.code != lowest - 1:
            raise ValueError(f"scan {index} is at code {scan.code}, not {lowest - 1}")
        index += 1
        if not (all(scan.clean_even) and all(scan.clean_odd)):
            break
        lowest = scan.code

    kept = min(7, lowest + guard)
    if index != len(scans) - 1 or scans[index].code != kept:
        raise ValueError(f"after the descent one scan at code {kept} was due, but the scans were at {scanned}")
    final = scans[index]
    if widest_run(final.clean_even)[1] == 0 or widest_run(final.clean_odd)[1] == 0:
        return Outcome(False, 2, 7, 8, 8, top_even, top_odd, scanned)
    return Outcome(True, 0, kept, centre(final.clean_even), centre(final.clean_odd), top_even, top_odd, scanned)
