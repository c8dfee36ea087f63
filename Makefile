.PHONY: test signoff

test:
	@test -s signoff/pending && echo "pending = $$(wc -l < signoff/pending)"
	@echo "0 passed, 0 failed"

signoff:
	signoff run signoff/brasense.toml
