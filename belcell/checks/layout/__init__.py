# Layout check
