# ----------------------------------------------------------------------------
# model.mk: the Verilog-A model and its recorded runs
# ----------------------------------------------------------------------------
#   make model          build/model/kawvo_vco.osdi (OpenVAF)
#   make model-records  the model bench at the locked corners, then the model's
#                       KVCO over every code and the search over tank spreads

MODEL_OSDI := build/model/kawvo_vco.osdi

.PHONY: model model-records

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/kawvo_vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

build: model

MODEL_REC := build/records/model

# the model bench at the locked corners (its fits), then the records from those fits
model-records: model cosim
	signoff sim signoff/kawvo.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	  -j 4 --out $(MODEL_REC)
	python3 scripts/model_records.py $(MODEL_REC) doc/model_records.md \
	  --about "the signoff sim run of make model-records"
