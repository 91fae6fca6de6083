"""Layout checks that the kits' decks do not make."""
