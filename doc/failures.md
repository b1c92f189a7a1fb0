# Design failures

No block has been simulated yet, so no design failure has been met. Each one found from now on gets a short note here with its cause and fix.
