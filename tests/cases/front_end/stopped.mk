# ============================================================================
# stopped.mk    Make file whose fit run the front end suite stops
# ============================================================================
# The recipe runs through a shell, as the project's own recipes do, so that
# make, the shell and fieldsizer stand in one chain.

run:
	@tclsh $(TOOL) fit -decks $(DECKS) -runs $(RUNS) -jobs 1 -out $(OUT); echo "fit exited with $$?"
