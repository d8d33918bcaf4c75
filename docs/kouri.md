# kouri: layout procs for Magic on SKY130

kouri is a Tcl package of procs that draw matched analog structures into
Magic with the sky130A kit. Each drawing proc makes one new cell, draws
it from the kit's own devices and layers, labels its ports on metal and
returns the cell's terminals. Every example on this page is run by the
test file usage.test of the magic suite, which reads the page, so a
result shown here is the one the package gives.

## 1. Loading the package

The package runs inside Magic's Tcl interpreter, started with the kit's
startup file. This is the command the project's Makefile uses:

```sh
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

Inside Magic, the folder that holds kouri/ goes on auto_path (here the
project's root, where Magic was started) before the package is required:

```tcl
% lappend auto_path [pwd]
...
% package require kouri
0.1
```

## 2. Conventions

Dimensions and coordinates are in um and must lie on the 5 nm grid of
sky130. Coordinates are those of the new cell, so a ring lies around its
inner box as given, and every port is labelled on metal in the cell
itself. A drawing proc returns a terminal dict,
which maps each net to a list of rectangles `{layer x1 y1 x2 y2}` in um,
with layer one of li, m1 to m5.

A call starts and ends in the caller's cell. The window's cell (the edit
cell after `load`) and the cursor box are given back after every call, on
success and on error, so a new cell is loaded before more is drawn in it:

```tcl
% cellname create demo_top
% load demo_top
% kouri::ptap_ring demo_ptap {0 0 4 3} -width 0.5 -net VSS
VSS {{m1 -0.500 -0.500 4.500 0.000} {li -0.500 -0.500 4.500 0.000}
{m1 -0.500 3.000 4.500 3.500} {li -0.500 3.000 4.500 3.500}
{m1 -0.500 0.000 0.000 3.000} {li -0.500 0.000 0.000 3.000}
{m1 4.000 0.000 4.500 3.000} {li 4.000 0.000 4.500 3.000}}
% cellname list window
demo_top
```

Arguments are checked before anything is drawn. A call that cannot be
drawn stops with an error whose message starts with the proc's name and
names the argument and the rule, with the error code `KOURI REFUSED`. It
leaves Magic's cell list, the caller's cell and its paint as they were:

```tcl
% catch {kouri::ptap_ring demo_bad {0 0 4 3} -width 0.4} message
1
% set message
kouri::ptap_ring: -width = 0.4 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)
```

Magic's `edit` command can open a subcell in place. Magic's Tcl
interface names no such edit cell, and `load` would close it, so a proc
that makes a cell refuses to run while a moved subcell is open in place.
A subcell at its parent's origin, unrotated, cannot be told from the
parent and is closed (listed in the test misses as refuse-10.2).

## 3. Drawing procs

Each drawing proc takes the options of its table, and section 6 gives
their limits.

### 3.1 kouri::ptap_ring

`kouri::ptap_ring CELL {x1 y1 x2 y2} ?options?` draws a new cell holding
a closed ring of p+ tap, li1 and met1 around the inner box, contacted
along every side and labelled as a ground port on the bottom side's met1.
The ring ties the substrate under and around what the caller places in
the box. It returns the terminal dict of the net, the met1 and li1
rectangles of the four sides. Its options are these:

| option | default | unit | meaning |
|---|---|---|---|
| `-width` | `0.5` | um | ring width |
| `-net` | `VSS` | name | net of the ring and its port |

The example of section 2 draws a ring around a 4 um x 3 um box.

### 3.2 kouri::nwell_ring

`kouri::nwell_ring CELL {x1 y1 x2 y2} ?options?` draws a new cell holding
a closed ring of n+ tap in n-well, with li1 and met1, labelled as a power
port. With `-fill 1` the well covers the inner box too, for PMOS placed
there. With `-fill 0` the well is a ring of its own and the box is left
open. It returns the terminal dict of the net. Its options are these:

| option | default | unit | meaning |
|---|---|---|---|
| `-width` | `0.5` | um | ring width |
| `-net` | `VDD` | name | net of the ring and its port |
| `-fill` | `1` | 0 or 1 | whether the n-well fills the inner box |

```tcl
% kouri::nwell_ring demo_nwell {0 0 2 2} -width 0.48 -net VDD -fill 0
VDD {{m1 -0.480 -0.480 2.480 0.000} {li -0.480 -0.480 2.480 0.000}
{m1 -0.480 2.000 2.480 2.480} {li -0.480 2.000 2.480 2.480}
{m1 -0.480 0.000 0.000 2.000} {li -0.480 0.000 0.000 2.000}
{m1 2.000 0.000 2.480 2.000} {li 2.000 0.000 2.480 2.000}}
```

### 3.3 kouri::pnp_array

`kouri::pnp_array CELL ?options?` draws a new cell holding rows x cols
units of a kit PNP in a common-centroid pattern. The centre block of
units takes one emitter net and every other unit the second. Bases and
collectors are tied to the tie net, and a closed p-tap guard ring
surrounds the units. Both emitter nets are labelled on met2 spines beside
the ring and the tie net on the ring's bottom met1. It returns the
terminal dict of the two emitter nets and the tie net. Its options are
these:

| option | default | unit | meaning |
|---|---|---|---|
| `-rows` | `3` | units | rows of units |
| `-cols` | `3` | units | columns of units |
| `-centre` | `{}` | units | rows and columns of the centre block, which leaves equal units on each side (empty takes 1 for an odd count, 2 for an even one) |
| `-nets` | `{E1 E2}` | names | the two emitter nets |
| `-centre_net` | `{}` | name | the emitter net of the centre block (empty takes the first of `-nets`) |
| `-tie` | `VSS` | name | net of bases, collectors and the guard ring |
| `-ring_width` | `0.5` | um | guard ring width |
| `-ring_gap` | `0.6` | um | space from the units to the ring |
| `-device` | `sky130_fd_pr__pnp_05v5_W3p40L3p40` | name | the unit, the only PNP that kouri places in arrays |

```tcl
% lsort [dict keys [kouri::pnp_array demo_pnp -rows 3 -cols 3 -nets {E1 E2} -centre_net E1 -tie VSS]]
E1 E2 VSS
```

`kouri::pnp_args ARGLIST` checks a list of pnp_array's options and
returns the option dict with every default filled in and the key
`outer_net` added. `kouri::pnp_net DICT ROW COL` returns the emitter net
of unit (ROW, COL), counted from the lower left, for such a dict:

```tcl
% dict get [kouri::pnp_args {-rows 4 -cols 4}] centre
2 2
% kouri::pnp_net [kouri::pnp_args {-rows 3 -cols 3}] 0 0
E2
```

## 4. Helpers

### 4.1 kouri::new_cell

`kouri::new_cell CELL BODY` makes the new cell CELL, loads it and runs
the script BODY in the caller's frame. It returns the value of BODY. If
BODY fails, the cell and every cell made during the call are deleted.

```tcl
% kouri::new_cell demo_cell { kouri::rect m1 0 0 2 1; cellname list window }
demo_cell
```

### 4.2 kouri::device

`kouri::device GENERATOR INSTANCE X Y ?name value ...?` places a device of
Magic's sky130 generator as an instance of the edit cell, with the
device's own origin at (X, Y) um. The name value pairs are the
generator's parameters, and each one must be a parameter of that device
and a value that the generator's check keeps as given. It returns the
name of the device's cell.

```tcl
% load demo_cell
% kouri::device sky130_fd_pr__nfet_01v8 M1 5 5 w 1 l 0.15
sky130_fd_pr__nfet_01v8_4HRU9R
```

### 4.3 kouri::rect, kouri::via_stack and kouri::strap

These paint into the edit cell and return an empty string.
`kouri::rect LAYER X1 Y1 X2 Y2` paints one rectangle of any layer type
of Magic's technology. `kouri::via_stack FROM TO X1 Y1 X2 Y2` paints
every routing layer from FROM up to TO over the box and each contact
between them inset by 0.06 um. `kouri::strap LAYER XA YA XB YB W` paints
a strap of width W centred on a line along x or along y.

```tcl
% kouri::rect m2 0 2 2 3
% kouri::via_stack m1 m2 0 0 0.5 0.5
% kouri::strap m2 1 0.25 1 2 0.3
```

### 4.4 kouri::label_port

`kouri::label_port NET LAYER X1 Y1 X2 Y2 ?USE?` labels NET on a routing
layer over the box (a point when X1 = X2 and Y1 = Y2) and makes the label
a port of the edit cell, with USE signal (the default), power or ground.
The layer's metal must already lie under the whole label, as Magic's
selection sees it (the paint of the edit cell and of subcells shown
expanded). It returns an empty string.

```tcl
% kouri::label_port A m1 0 0 2 1
```

### 4.5 kouri::terminal

`kouri::terminal TERMS NET` returns the rectangles of NET in a terminal
dict, and fails on a net that the dict does not hold.

```tcl
% kouri::terminal [kouri::ptap_ring demo_small {0 0 1 1}] VSS
{m1 -0.500 -0.500 1.500 0.000} {li -0.500 -0.500 1.500 0.000}
{m1 -0.500 1.000 1.500 1.500} {li -0.500 1.000 1.500 1.500}
{m1 -0.500 0.000 0.000 1.000} {li -0.500 0.000 0.000 1.000}
{m1 1.000 0.000 1.500 1.000} {li 1.000 0.000 1.500 1.000}
```

## 5. Device names

Devices come from Magic's sky130 generator, which takes the name of the
kit's model. The cell it places is named as the table shows:

| device | generator and model | placed cell |
|---|---|---|
| PNP unit of pnp_array | sky130_fd_pr__pnp_05v5_W3p40L3p40 | sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 |
| NMOS and PMOS | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | the generator's name with a suffix from a hash of the parameters (sky130_fd_pr__nfet_01v8_4HRU9R above) |

The PNP is a fixed layout, and the kit holds it only under the rf_ name.
Its layout library (libs.ref/sky130_fd_pr/mag) and its GDS
(libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds) have the cell
sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 and no cell named like the model.
The generator for the model's name places that cell (sky130A.tcl in
libs.tech/magic, sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw). Magic's
extraction rules in sky130A.tech name the device by its emitter area
(between 11.55 and 11.57 um^2) with the model's name, so an extracted
array reads sky130_fd_pr__pnp_05v5_W3p40L3p40, as a schematic does.

## 6. Rules of the checks

Each limit that the procs hold comes from the rule the table names.
The SKY130 rules are those of the kit's Magic and KLayout decks:

| argument | limit | rule |
|---|---|---|
| ring width | 0.42 um at least | a 0.17 um tap contact (licon.1) with 0.125 um of tap each side (licon.7) |
| ring width, open n-well | 0.48 um at least | the well, 0.18 um past the tap on each side (diff/tap.10), 0.84 um wide (nwell.1) |
| inner box side | 0.27 um at least | facing taps of the ring (difftap.3) |
| inner box side, open n-well | 1.63 um at least | the well's hole, 0.36 um narrower than the box, 1.27 um wide (nwell.2a) |
| inner box side | not 0.625 um | Magic writes the implant 0.125 um past the tap and closes gaps of 0.37 um at most, so this side leaves a 0.375 um gap (psdm.1, nsdm.1 want 0.38 um) |
| PNP ring gap | 0.505 um at least | the ring's p+ implant 0.125 um inside it, the units' implant at their edge, 0.38 um between them (psdm.1) |
| via box side | each cut plus 0.06 um each side | mcon 0.17, via1 0.26, via2 0.28, via3 0.32, via4 1.18 um |
| strap width | the metal's least width | li 0.17, m1 and m2 0.14, m3 and m4 0.3, m5 1.6 um |
| rows, cols, centre block | 1 at least | an array has a unit a side |
| size or coordinate | on the 5 nm grid, within 1e6 um | the grid of sky130, and a bound well inside Magic's integer coordinates |

Names start with a letter, followed by letters, digits or `_`. A new
cell's name must not start with sky130_ (the kit's) or match a cell in
Magic's list, and no two net names of one call may differ only in case,
because netgen and ngspice read names without case. An option may be
given once.
