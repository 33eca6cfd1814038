BITS = 7
MIDDLE = 2 ** (BITS - 1)
BRANCHES = {"p": 8, "n": 7}
CODES = "codes.txt"

# ladder node of each branch's reference, in 32nds of VDD
TAPS = {"p": {k: 15 + k for k in range(1, 9)}, "n": {k: 16 + k for k in range(1, 8)}}


# A switched-off trim bit leaves its source node floating, which slows the
# search's operating points. A teraohm on every node, a picoamp at VDD
# against a trim step of about 0.13 uA, cut the search's CPU time at tt on
# the extracted blocks by about a sixth.
SHUNT = ".option rshunt=1e12"


def branches():
    return [f"{block}{k}" for block, count in BRANCHES.items() for k in range(1, count + 1)]


def bit_net(branch, bit):
    return f"tr{branch}_{bit}"


def bit_source(branch, bit):
    return f"vtr{branch}_{bit}"


def trim_pins(block):
    """Nets of a block's TR ports in the order of its symbol."""
    return [bit_net(f"{block}{k}", j) for k in range(1, BRANCHES[block] + 1) for j in range(BITS)]


def sources():
    """A DC source on every trim bit, at the middle code until the search sets it."""
    lines = []
    for branch in branches():
        for j in range(BITS):
            value = "{vdd}" if (MIDDLE >> j) & 1 else "0"
            lines.append(f"V{bit_source(branch, j)[1:].upper()} {bit_net(branch, j)} 0 {value}")
    return lines


def trip_levels():
    """The search's sweep of the input in volts over the ladder taps, with the branches that trip at each point.

    Both blocks see the same input, so each point decides a branch of each
    block.
    """
    decided = [[f"{block}{k}" for block in BRANCHES for k, node in TAPS[block].items() if node == tap]
               for tap in range(16, 24)]
    return ("v(vdd) * 16 / 32", "v(vdd) * 23 / 32", "v(vdd) / 32"), decided


def load(branch, code):
    """Lines that set a branch's bit sources to the code in the vector or number code."""
    lines = []
    for j in range(BITS):
        lines.append(f"let bit = floor({code} / 2^{j}) - 2 * floor({code} / 2^{j + 1})")
        lines.append(f"let value = bit * v(vdd)")
        lines.append(f"alter {bit_source(branch, j)} dc = $&value")
    return lines


def search(channels, levels, outputs, rest):
    """Control lines of the trim search, which leave the mean codes loaded.

    channels maps each channel to its input source and the lines that select
    it. levels holds the start, stop and step of the input's sweep, as
    expressions in the plot of an operating point, and the branches that
    each point of the sweep decides. outputs maps each branch to the vector of
    its output. rest lists the lines that put the inputs back afterwards.
    """
    (start, stop, step), decided = levels
    lines = ["* trim search, each branch's bits from the most significant on each channel, then their mean loaded",
             "op", "let half = v(vdd) / 2", 'set half = "$&half"', "let high = v(vdd)", 'set high = "$&high"']
    lines += [f"let start = {start}", 'set start = "$&start"', f"let stop = {stop}", 'set stop = "$&stop"',
              f"let step = {step}", 'set step = "$&step"']
    for channel, (source, select) in channels.items():
        lines += [f"* channel {channel}", "op", *select]
        lines += [f"set code_{branch} = 0" for branch in branches()]
        lines += [f"alter {bit_source(branch, j)} dc = 0" for branch in branches() for j in range(BITS)]
        lines.append(f"foreach j {' '.join(str(j) for j in reversed(range(BITS)))}")
        lines += [f"  alter {bit_source(branch, '{$j}')} dc = $high" for branch in branches()]
        lines.append(f"  dc {source} $start $stop $step")
        for point, branches_here in enumerate(decided):
            for branch in branches_here:
                lines += [f"  if {outputs[branch]}[{point}] < $half",
                          f"    alter {bit_source(branch, '{$j}')} dc = 0",
                          "  else",
                          f"    let sum = $code_{branch} + 2^$j",
                          f'    set code_{branch} = "$&sum"',
                          "  end"]
        lines.append("end")
        lines += [f"set {channel}_{branch} = $code_{branch}" for branch in branches()]
    lines.append("op")
    lines += rest
    for number, branch in enumerate(branches()):
        text = f'"trim {branch} a $a_{branch} b $b_{branch} loaded $&loaded"'
        lines.append(f"let loaded = floor(($a_{branch} + $b_{branch} + 1) / 2)")
        lines += load(branch, "loaded")
        lines += [f"echo {text}", f"echo {text} {'>>' if number else '>'} {CODES}"]
    return lines
