* the model bench test: no cells at all, so every block the decks name is missing
