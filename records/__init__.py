"""Long records of the channel, run outside CI"""
