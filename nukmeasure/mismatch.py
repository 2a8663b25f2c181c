# ----------------------------------------------------------------------------
# mismatch.py   delvtrand offsets and m= expansion for mismatch benches
# ----------------------------------------------------------------------------
"""Seeded delvtrand offsets on the transistors of named subcircuits.

The kit draws no mismatch of its own, so every transistor instance gets an
offset from one seeded generator. A statement with m=N stands for N instances
and is written out as N statements before the draw, each with its own offset.

Consecutive statements with the same m= that share a node used nowhere else in
the subcircuit are one merged stack. They are written out stack by stack, each
stack with its own copy of that node, which gives the netlist the merge came
from, in its order, so a seed draws the same offsets as on that netlist.
"""

import re

import numpy as np

DEVICE     = re.compile(r"^\s*N\S*\s", re.I)
COMMENT    = re.compile(r"\s[$;]|\s//")
DELVT      = re.compile(r"\s+delvtrand\s*=\s*\S+", re.I)
MULTIPLIER = re.compile(r"(?<=\s)m\s*=\s*(\S+)", re.I)


class MismatchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def subckt_span(lines, name):
    """First and last line index of .subckt name ... .ends."""
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise MismatchError(f"expected one .subckt {name}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)^\s*\.ends\b", lines[end]):
            return starts[0], end
        if re.match(r"(?i)^\s*\.subckt\s", lines[end]):
            break
    raise MismatchError(f".subckt {name} has no .ends")


def statements(lines, first, last, pattern=None):
    """(start, end) line indices of every statement in the span, continuations included.

    With pattern, only the statements whose first line matches it.
    """
    found = []
    index = first + 1
    while index < last:
        line = lines[index]
        if not line.strip() or line.lstrip()[0] in "*+.":
            index += 1
            continue
        end = index
        while end + 1 < last and lines[end + 1].lstrip().startswith("+"):
            end += 1
        if pattern is None or pattern.match(line):
            found.append((index, end))
        index = end + 1
    return found


def device_statements(lines, first, last):
    return statements(lines, first, last, DEVICE)


def joined(lines, start, end):
    """(body, comment) of a statement, continuations joined onto one line."""
    text = " ".join([lines[start].rstrip()] + [line.lstrip()[1:].strip() for line in lines[start + 1:end + 1]])
    match = COMMENT.search(text)
    return (text[:match.start()], text[match.start():]) if match else (text, "")


def multiplier(body):
    """Instances in one transistor statement from its m= (None if it has none)."""
    found = MULTIPLIER.findall(body)
    if not found:
        return None
    if len(found) > 1:
        raise MismatchError(f"more than one m= in {body.split()[0]}")
    if not re.fullmatch(r"[1-9][0-9]*", found[0]):
        raise MismatchError(f"m={found[0]} is not a whole number of instances in {body.split()[0]}")
    return int(found[0])


def nodes(body):
    """Node tokens of a statement body: no name, model, value or parameter."""
    tokens = body.split()
    kind = tokens[0][0].upper()
    if kind == "X":
        return [token for token in tokens[1:-1] if "=" not in token]
    return tokens[1:5] if kind in "NEGMQ" else tokens[1:3]


def set_delvt(line, value):
    """Put delvtrand=value on a netlist line, ahead of any inline comment."""
    match = COMMENT.search(line)
    body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
    body = DELVT.sub("", body.rstrip())
    return f"{body} delvtrand={value:.6g}{comment}"


def instance_count(text, name):
    """Transistor instances in .subckt name, each m=N counted N times."""
    lines = text.split("\n")
    first, last = subckt_span(lines, name)
    found = device_statements(lines, first, last)
    return sum(multiplier(joined(lines, start, end)[0]) or 1 for start, end in found)


# ----------------------------------------------------------------------------
# Expansion
# ----------------------------------------------------------------------------

def stacks(lines, first, last):
    """Groups of transistor statements written out together, as lists of (start, end, body, comment, m)."""
    counts = {}
    for node in lines[first].split()[2:]:
        counts[node] = counts.get(node, 0) + 1
    for start, end in statements(lines, first, last):
        for node in nodes(joined(lines, start, end)[0]):
            counts[node] = counts.get(node, 0) + 1

    groups = []
    for start, end in device_statements(lines, first, last):
        body, comment = joined(lines, start, end)
        entry = (start, end, body, comment, multiplier(body))
        if groups and entry[4] is not None and entry[4] == groups[-1][-1][4] and entry[4] > 1:
            previous = groups[-1][-1][2]
            shared = set(nodes(previous)) & set(nodes(body))
            pair = nodes(previous) + nodes(body)
            if any(counts[node] == pair.count(node) for node in shared):
                groups[-1].append(entry)
                continue
        groups.append([entry])
    return groups, counts


def expand_span(lines, first, last):
    """Lines of the netlist with every m=N statement of the span written out as N instances."""
    groups, counts = stacks(lines, first, last)
    out = list(lines)
    for group in reversed(groups):
        count = group[0][4]
        if count is None:
            continue
        used = [node for entry in group for node in nodes(entry[2])]
        private = {node for node in used if counts[node] == used.count(node)} if len(group) > 1 else set()
        written = []
        for index in range(1, count + 1):
            for start, end, body, comment, _ in group:
                tokens = MULTIPLIER.sub("", body).split()
                tokens[0] = f"{tokens[0]}_{index}"
                tokens = [f"{token}_{index}" if token in private else token for token in tokens]
                written.append(" ".join(tokens) + (comment if index == 1 else ""))
        removed = [(start, end) for start, end, *_ in group]
        for start, end in reversed(removed[1:]):
            del out[start:end + 1]
        out[removed[0][0]:removed[0][1] + 1] = written
    return out


def node_copies(text, subcircuits):
    """{merged midpoint: its copies, one a stack} over the merged stacks of the named subcircuits."""
    lines = text.split("\n")
    copies = {}
    for name in subcircuits:
        first, last = subckt_span(lines, name)
        groups, counts = stacks(lines, first, last)
        for group in groups:
            if len(group) < 2:
                continue
            used = [node for entry in group for node in nodes(entry[2])]
            for node in sorted({node for node in used if counts[node] == used.count(node)}):
                copies[node.lower()] = [f"{node}_{index}".lower() for index in range(1, group[0][4] + 1)]
    return copies


def expanded(text, subcircuits):
    """Netlist text with every m= transistor of the named subcircuits written out as its instances."""
    lines = text.split("\n")
    for name in subcircuits:
        first, last = subckt_span(lines, name)
        lines = expand_span(lines, first, last)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def apply_mismatch(text, subcircuits, seed, sigma, devices=None):
    """Text with a delvtrand on every transistor instance of the named subcircuits.

    One generator seeded with seed draws a value for every instance, in the order
    of the subcircuits and of the written-out netlist. With devices (a regular
    expression on the instance name or on the name of the statement it came from),
    only the matching instances keep theirs, so a group's offsets are its share of
    the full seed. Returns (text, offsets given).
    """
    expanded_text = expanded(text, subcircuits)
    lines = expanded_text.split("\n")
    found = []
    for name in subcircuits:
        first, last = subckt_span(lines, name)
        statements_found = device_statements(lines, first, last)
        if not statements_found:
            raise MismatchError(f".subckt {name} holds no transistor")
        found += statements_found

    for start, end in found:
        for index in range(start, end + 1):
            lines[index] = DELVT.sub("", lines[index])
    values = np.random.default_rng(seed).normal(0.0, sigma, len(found))
    given = []
    for (start, end), value in zip(found, values):
        name = lines[start].split()[0]
        names = (name, re.sub(r"_\d+$", "", name))
        if devices and not any(re.fullmatch(devices, each, re.I) for each in names):
            continue
        lines[end] = set_delvt(lines[end], float(value))
        given.append(float(value))
    if not given:
        raise MismatchError(f"no transistor matches {devices}")
    return "\n".join(lines), np.array(given)
