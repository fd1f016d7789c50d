from . import settings
from stray.bench import deck

LEVEL = settings.LEVEL + deck.LEVEL
