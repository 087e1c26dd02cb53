<!-- ------------------------------------------------------------------------------
     README.md   generators of the xschem leaf cells
     ------------------------------------------------------------------------------ -->

# Schematic generators

Every xschem leaf cell in `xschem/` is written by a script in this folder that is named
after the cell (`qc_ota.py` writes `xschem/qc_ota.sch`). A script lists the ports in netlist
order and the devices with their sizes, nets and the reason for each size. The shared writer
`schematic.py` places the symbols, connects their pins with net labels and draws the banner,
which names the script that wrote the file.

## 1 Regeneration

Changes are made in the script and not in the schematic, because the next run overwrites the
`.sch` file. Run a script from the project root, or regenerate all seven cells with make:

    python3 scripts/schematics/qc_ota.py
    make schematics

An optional argument writes the schematic to another path. After a change, netlist the cell
with `make build` and read the netlist to check every connection, because a misspelled net
name silently makes a new net.
