* header stand-in for the deck tests
