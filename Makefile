# Anistak build and test targets

PYTHON ?= python3
CONFIG := signoff/anistak.toml

.PHONY: deps test tt model signoff combiner-z qco-artefact layout layout-pictures crossings band offset-map mismatch trim evm-long datasheet

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest klayout

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# whole PA at typical: one tone, then the 28 GHz compression sweep, on the drawn cells
tt: deps layout
	signoff sim $(CONFIG) tone --corner tt
	signoff sim $(CONFIG) compression --corner tt --at freq=28e9

# the model bench at typical: tables, model P1dB against the compression deck, EVM
model: deps
	signoff sim $(CONFIG) model --corner tt

signoff: deps
	signoff run $(CONFIG)

# gain and AM-PM across n257 at typical, seven compression runs side by side (datasheet, not in CI)
BAND_RUN ?= build/band
band: deps
	signoff sim $(CONFIG) compression --corner tt --at freq=26.5e9,27e9,27.5e9,28e9,28.5e9,29e9,29.5e9 --at code=8 --at stress=0 -j 7 --out $(BAND_RUN)

# AM-PM against the auxiliary offset and drive, every corner and band edge and the capacitor crossings
# (design record, not in CI); MAP_ONLY picks cases by name, and doc/offset_map.md keeps every case's latest run
MAP_ONLY ?=
offset-map: deps layout
	$(PYTHON) benches/offset_map.py -j 6 --only '$(MAP_ONLY)'

# AM-PM over fixed-seed mismatch samples: 20 at tt at 26.5, 28 and 29.5 GHz, 10 at ss_hot and 29.5 GHz
# (design record, not in CI); MISMATCH_ONLY picks tt or ss_hot, and doc/mismatch.md keeps each set's latest run
MISMATCH_ONLY ?=
mismatch: deps layout
	$(PYTHON) benches/mismatch.py -j 7 --only '$(MISMATCH_ONLY)'

# AM-PM against the auxiliary DAC code (0, 4, 8, 12, 15) at every corner at 28 GHz and at the band edges at tt, then
# the model at the code that tt and 28 GHz picks (design record, not in CI); TRIM_ONLY picks runs by name, such as
# tt_28GHz_code8 or model_tt, and doc/trim.md keeps every run's latest figures
TRIM_ONLY ?=
trim: deps layout
	$(PYTHON) benches/trim.py -j 7 --only '$(TRIM_ONLY)'

# EVM of a 56-symbol OFDM record through the model that a sign-off run characterised at typical
RUN ?= build/signoff/anistak
evm-long: deps
	$(PYTHON) benches/evm_long.py $(RUN)/spec/model/tt/model 56

# datasheet plots from a sign-off run and a band run; LABEL names the run on each plot
LABEL ?=
datasheet: deps layout-pictures
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py --run $(RUN) --band $(BAND_RUN) --out doc $(if $(LABEL),--label "$(LABEL)")

# combiner alone, Z matrix at 28 GHz against the current ratio (design record, not in CI)
combiner-z:
	mkdir -p build/combiner_z
	cd build/combiner_z && sed 's#\.\./circuits/#$(CURDIR)/circuits/#' $(CURDIR)/benches/combiner_z.sp > deck.sp && \
	  printf '%s\n' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ' > models.sp && \
	  sed -i '1a .include models.sp' deck.sp && ngspice -b deck.sp | sed -n '/^r  Re/,/^0.6 /p'

# one npn13G2 in quasi-saturation: collector phase against the step cap, with the kit's qco and with qco = 0
qco-artefact:
	mkdir -p build/qco_artefact
	cp benches/qco_artefact.sp build/qco_artefact/
	printf '%s\n' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ' > build/qco_artefact/models.sp
	cd build/qco_artefact && ngspice -b qco_artefact.sp > run.log 2>&1 && grep '^pass' run.log

# each block's shortest bench at the crossing corners, once outside CI
crossings:
	"$${PYTHON_EXE:?must name a Python with the klayout module}" layout/draw.py build/gds
	$(PYTHON) benches/crossings.py

# drawn cells into build/gds, and the pictures committed under doc/
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout:
	$(PYTHON_KLAYOUT) layout/draw.py build/gds

layout-pictures: layout
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/branch.gds doc/layout_branch.png 1200 500
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/bias_mirror.gds doc/layout_bias_mirror.png 800 800
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/bias_mirror_aux.gds doc/layout_bias_mirror_aux.png 800 800
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/aux_dac.gds doc/layout_aux_dac.png 1600 400
