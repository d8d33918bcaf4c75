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

### 3.4 kouri::mim_cap

`kouri::mim_cap CELL ?options?` draws a new cell holding rows x cols
units of the kit's MiM capacitor cap_mim_m3_1, all of one size, each
placed by Magic's generator. The top plates (met4) of each column are
strapped on met4 and run up to a met4 bus above the array. Each unit
reaches its bottom plate (met3) through its own contact column on its
right side, and these columns run down to a met4 bus below the array. A
closed p-tap guard ring surrounds the units and both buses, and a shield
plane under the whole cell is joined to the ring. Other wiring can then
pass under the array, but it faces the tie net and not a plate. The top
plate net is labelled on the upper bus, the bottom plate net on the lower
bus and the tie net on the ring's bottom met1. It returns the terminal
dict of the two plate nets and the tie net, whose rectangles end with the
shield plane. Its options are these:

| option | default | unit | meaning |
|---|---|---|---|
| `-rows` | `2` | units | rows of units |
| `-cols` | `2` | units | columns of units |
| `-w` | `10` | um | plate width of each unit, along x |
| `-l` | `10` | um | plate length of each unit, along y |
| `-gap` | `1.2` | um | space between the cells of neighbouring units |
| `-nets` | `{TOP BOTTOM}` | names | the top plate's net, then the bottom plate's |
| `-tie` | `VSS` | name | net of the guard ring and the shield |
| `-shield` | `m2` | layer | layer of the shield plane, `m1`, `m2` or `none` |
| `-ring_width` | `0.5` | um | guard ring width |
| `-ring_gap` | `1` | um | space from the units and buses to the ring |

```tcl
% kouri::mim_cap demo_mim -rows 1 -cols 2 -w 5 -l 5 -nets {TOP BOT} -tie VSS -shield m2
TOP {{m4 1.500 9.900 16.420 11.900}} BOT {{m4 1.500 1.500 16.420 3.500}}
VSS {{m1 0.000 0.000 17.920 0.500} {li 0.000 0.000 17.920 0.500}
{m1 0.000 12.900 17.920 13.400} {li 0.000 12.900 17.920 13.400}
{m1 0.000 0.500 0.500 12.900} {li 0.000 0.500 0.500 12.900}
{m1 17.420 0.500 17.920 12.900} {li 17.420 0.500 17.920 12.900}
{m2 0.000 0.000 17.920 13.400}}
```

The unit's cell is w + 1.86 um wide and l + 0.4 um long, because the
bottom plate's met3 reaches 0.2 um past the plate and its contact column
lies 1.66 um past the plate on the right. The sides and the gap are held
to the limits of this table:

| argument | limit | rule |
|---|---|---|
| `-w`, `-l` | 2 to 30 um | the generator's range for cap_mim_m3_1, outside which its check changes the side |
| `-w`, `-l` | a multiple of 0.01 um | the generator centres the plate on its origin, so half a side must lie on the 5 nm grid |
| `-gap` | 1.14 um at least | a plate lies 0.2 um inside its cell, and capm.11 keeps unrelated met3 1.34 um from a plate |

The shield loads the bottom plate. In Magic's sky130A extraction rules
met3 couples 86.19 aF/um^2 to met2, 34.54 aF/um^2 to met1 and 12.37
aF/um^2 to the substrate. Those rules also place the plane of the MiM
plate last in their plane order, so the plate does not screen met4 from
met3. The met4 over each top plate then counts 84.03 aF/um^2 against the
bottom plate in addition to the device, although the plate lies between
them at the top plate's potential. On a unit of 30 um a side this adds
about 4 % to the capacitance between the plates.

### 3.5 kouri::res_string

`kouri::res_string CELL ?options?` draws a new cell holding rows of
res_xhigh_po units of one width and length, each placed by Magic's
generator without its own guard ring. The pattern gives each row as a
word of letters, one letter a unit (`BABBAB`, or `ABBA BAAB` for two
rows). Each letter names a string of `-strings`, whose units are joined in
series from its first net to its second, and `D` is a dummy unit. Every
row gets `-dummies` more dummies at each end, and both ends of every
dummy are tied to the tie net. A closed p-tap guard ring on the tie net
surrounds the array. Two strings that share a net meet there, which is
how a tap is drawn (Ra from N3 to TAP3 and Rb from TAP3 to VSS give the
tap TAP3). It returns the terminal dict of the string nets and the tie
net. Its options are these:

| option | default | unit | meaning |
|---|---|---|---|
| `-w` | `2.85` | um | unit width, 1.41, 2.85 or 5.73 |
| `-l` | `10` | um | unit length, the generator's l |
| `-pattern` | `BABBAB` | letters | the rows, lowest first, each a word of string letters and `D` |
| `-strings` | `{A {A1 A2} B {B1 B2}}` | names | each string's letter and its two end nets |
| `-dummies` | `1` | units | dummies added at each end of every row |
| `-tie` | `VSS` | name | net of the dummies, the units' substrate and the guard ring |
| `-ring_width` | `0.5` | um | guard ring width |
| `-ring_gap` | `1.0` | um | space from the units to the ring |

```tcl
% lsort [dict keys [kouri::res_string demo_res -w 2.85 -l 5 -pattern {BABBAB} -strings {A {A1 A2} B {B1 B2}} -dummies 1 -tie VSS]]
A1 A2 B1 B2 VSS
% kouri::terminal [kouri::res_string demo_div -w 1.41 -l 2 -pattern {ABBA} -strings {A {TOP TAP} B {TAP VSS}} -dummies 0] TAP
{m3 11.880 0.125 12.680 12.285}
```

Units stand upright at a pitch of w + 0.48 um (the generator's own), so
each row has a channel below it and one above, and two rows share the
channel between them. Straps run in the channels on met2 tracks, each unit
end reaching its track through a met1 stub and via1. A stub leaves a top
end on the left part of its pad and a bottom end on the right part, so
that the two rows beside a channel never meet, which needs two stubs of
0.4 um and 0.4 um between them on the pad. Tracks are shared by the
left-edge rule. Each net of a string end runs along its tracks to a met3
spine of its own outside the ring, on the side nearer its units, and is
labelled there. The tie net's tracks end on the ring's met1 through via1,
and its port is the ring's bottom side.

The straps add to each string. In the signoff 1.6c run of
signoff/primitives.toml with wire resistance (`parasitics = "rc"`),
Magic's extraction of kc_res_pair gave about 9 Ohm from each port to its
unit and 8 to 14 Ohm a strap, and R(A) / R(B) read 0.027 to 0.036 % above
its count ratio at the five corners. A port's track runs from its unit to
the spine, so a short string far from the ring gains most. On the
extracted kc_bandgap_res of the same run, an ngspice .op at tt and 27 C
read R1 (three units) 0.26 % above its schematic value.

A strap joins two unit ends in one channel, and a unit joins the channels
below and above its row. A string is therefore a walk through its units
among the channels, and `kouri::res_trail` finds it. The walk always goes
to the nearest unit that leaves the remaining units connected, so straps
stay short:

```tcl
% kouri::res_trail B {DBABBABD}
{0 1 bottom} {0 3 top} {0 4 bottom} {0 6 top}
```

Each step is a unit (row, column, counted with the dummies) and the end
at which the string enters it. Such a walk exists when a string's rows
are contiguous and at most two row boundaries meet an odd number of its
units. Any split of a string between two rows meets that, and in more
rows each row should hold an even count but for one run of rows. A call
that breaks the rule is refused.

The arguments are held to the limits of this table:

| argument | limit | rule |
|---|---|---|
| `-w` | 1.41, 2.85 or 5.73 um | the end pads of 0.35 and 0.69 um units are narrower than two 0.4 um stubs 0.4 um apart |
| `-l` | 0.5 um at least | the generator's least xhigh_po length |
| `-ring_gap` | 0.48 um at least | a poly resistor 0.48 um from diffusion, here the ring's tap (poly.9) |
| `-pattern` | rows of one length | units stand in columns, so the stubs of two rows never meet |
| `-strings` | letters other than `D`, two end nets that differ | `D` is the dummy, and a string from a net to itself is a loop |

### 3.6 kouri::mos_array

`kouri::mos_array CELL ?options?` draws a new cell holding rows of
nfet_01v8 or pfet_01v8 units, each placed by Magic's generator with one
finger, no ring of its own and its gate contact on top. The pattern gives
each row as a word of letters, one letter a unit (`ABCABCBACBA`, or
`ABBA BAAB` for two rows). Each letter names a device of `-devices` with
its drain, gate and source nets, and `D` is a dummy unit. Every row gets
`-dummies` more dummies at each end, and every terminal of a dummy is
tied to the tie net. A closed guard ring on the tie net surrounds the
array, a p-tap ring around NMOS and an n-well ring around PMOS, whose
well fills the ring. Body tap strips join the ring's bottom and top sides
between neighbouring columns. It returns the terminal dict of the device
nets and the tie net. Its options are these:

| option | default | unit | meaning |
|---|---|---|---|
| `-type` | `pfet` | name | `nfet` or `pfet` |
| `-w` | `1` | um | unit width, the generator's w |
| `-l` | `0.5` | um | unit length, the generator's l |
| `-pattern` | `ABBA` | letters | the rows, lowest first, each a word of device letters and `D` |
| `-devices` | `{A {D1 G S} B {D2 G S}}` | names | each device's letter and its {drain gate source} nets |
| `-sizes` | `{}` | list | units with their own size, each {letter unit w-or-l value} |
| `-dummies` | `1` | units | dummies added at each end of every row |
| `-tie` | `{}` | name | net of the dummies, the bodies and the ring (empty takes VSS for nfet, VDD for pfet) |
| `-ring_width` | `0.5` | um | guard ring width |
| `-ring_gap` | `1.0` | um | space from the units to the ring |

```tcl
% lsort [dict keys [kouri::mos_array demo_mos -type nfet -w 1 -l 0.5 -pattern {ABBA BAAB} -devices {A {D1 G1 S} B {D2 G2 S}} -dummies 1 -tie VSS]]
D1 D2 G1 G2 S VSS
```

A device's units are counted from 1 in the pattern's order, rows lowest
first and left to right, so `-sizes {{A 1 w 2}}` draws the first A unit
2 um wide. The sizes file of kc_bandgap gives such a unit through its
adjustments entry, and the cell scripts pass it on, so that the layout
changes as the schematic does. A row takes the height of its tallest
unit.

Each row has a channel below it and one above. The drain and source
contacts reach met2 tracks in the channel below through met1 stubs and
via1, and the gate contacts reach tracks in the channel above. Each net
has a track of its own in each channel. A net other than the tie net
runs along its tracks to a met3 spine outside the ring, on the side
nearer its units, and is labelled there. The tie net's tracks end on the
ring's met1 through via1, and its port is the ring's bottom side.

The arguments are held to the limits of this table:

| argument | limit | rule |
|---|---|---|
| `-w`, `-l` and each size of `-sizes` | 0.42 and 0.15 um at least | the kit's least MOS width and length |
| `-ring_gap` | 0.3 um at least | a unit's diffusion 0.27 um from the ring's tap (difftap.3) |
| `-devices` | no net both a gate net and a drain or source net, but for the tie net | gates are joined above the rows and drains and sources below them, so a diode-connected device is joined outside the cell |
| `-pattern` | rows of one length | units stand in columns, so that the stubs of two rows never meet |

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
| resistor unit of res_string | sky130_fd_pr__res_xhigh_po_1p41, _2p85, _5p73 | the generator's name with a suffix from a hash of the parameters |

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
